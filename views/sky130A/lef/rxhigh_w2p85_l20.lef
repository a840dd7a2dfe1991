VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rxhigh_w2p85_l20
  CLASS BLOCK ;
  FOREIGN rxhigh_w2p85_l20 ;
  ORIGIN 1.665 12.340 ;
  SIZE 4.370 BY 24.680 ;
  PIN R1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.425 10.000 1.425 12.080 ;
    END
  END R1
  PIN R2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.425 -12.080 1.425 -10.000 ;
    END
  END R2
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.170 -1.000 2.580 1.000 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -1.425 -12.080 1.425 -9.920 ;
      RECT -1.425 9.920 1.425 12.080 ;
      RECT 2.170 -1.000 2.580 1.000 ;
    LAYER met1 ;
      RECT -1.425 -10.000 1.425 -0.070 ;
      RECT -1.425 0.070 1.425 10.000 ;
  END
END rxhigh_w2p85_l20

END LIBRARY
