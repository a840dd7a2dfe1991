VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rhigh_w0p35_l28p14
  CLASS BLOCK ;
  FOREIGN rhigh_w0p35_l28p14 ;
  ORIGIN 0.635 16.410 ;
  SIZE 2.310 BY 32.820 ;
  PIN R1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.175 14.070 0.175 16.150 ;
    END
  END R1
  PIN R2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.175 -16.150 0.175 -14.070 ;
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
      RECT -0.175 -16.150 0.175 -13.990 ;
      RECT -0.175 13.990 0.175 16.150 ;
      RECT 1.140 -1.000 1.550 1.000 ;
    LAYER met1 ;
      RECT -0.175 -14.070 0.175 -0.070 ;
      RECT -0.175 0.070 0.175 14.070 ;
  END
END rhigh_w0p35_l28p14

END LIBRARY
