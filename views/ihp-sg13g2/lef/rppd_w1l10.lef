VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rppd_w1l10
  CLASS BLOCK ;
  FOREIGN rppd_w1l10 ;
  ORIGIN 0.700 5.610 ;
  SIZE 2.070 BY 11.220 ;
  PIN R1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.480 0.110 0.480 5.430 ;
    END
  END R1
  PIN R2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.480 -5.430 0.480 -0.110 ;
    END
  END R2
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.040 -1.000 1.340 1.000 ;
    END
  END B
  OBS
  END
END rppd_w1l10

END LIBRARY
