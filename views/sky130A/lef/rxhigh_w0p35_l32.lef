VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rxhigh_w0p35_l32
  CLASS BLOCK ;
  FOREIGN rxhigh_w0p35_l32 ;
  ORIGIN 0.635 18.340 ;
  SIZE 2.310 BY 36.680 ;
  PIN R1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.175 16.000 0.175 18.080 ;
    END
  END R1
  PIN R2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.175 -18.080 0.175 -16.000 ;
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
      RECT -0.175 -18.080 0.175 -15.920 ;
      RECT -0.175 15.920 0.175 18.080 ;
      RECT 1.140 -1.000 1.550 1.000 ;
    LAYER met1 ;
      RECT -0.175 -16.000 0.175 -0.070 ;
      RECT -0.175 0.070 0.175 16.000 ;
  END
END rxhigh_w0p35_l32

END LIBRARY
