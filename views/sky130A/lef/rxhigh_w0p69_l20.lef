VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rxhigh_w0p69_l20
  CLASS BLOCK ;
  FOREIGN rxhigh_w0p69_l20 ;
  ORIGIN 0.635 12.340 ;
  SIZE 2.310 BY 24.680 ;
  PIN R1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.345 10.000 0.345 12.080 ;
    END
  END R1
  PIN R2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.345 -12.080 0.345 -10.000 ;
    END
  END R2
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.140 -1.000 1.550 1.000 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -0.345 -12.080 0.345 -9.920 ;
      RECT -0.345 9.920 0.345 12.080 ;
      RECT 1.140 -1.000 1.550 1.000 ;
    LAYER met1 ;
      RECT -0.345 -10.000 0.345 -0.070 ;
      RECT -0.345 0.070 0.345 10.000 ;
  END
END rxhigh_w0p69_l20

END LIBRARY
