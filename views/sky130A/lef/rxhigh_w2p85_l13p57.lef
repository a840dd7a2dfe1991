VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rxhigh_w2p85_l13p57
  CLASS BLOCK ;
  FOREIGN rxhigh_w2p85_l13p57 ;
  ORIGIN 1.665 9.125 ;
  SIZE 4.370 BY 18.250 ;
  PIN R1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.425 6.785 1.425 8.865 ;
    END
  END R1
  PIN R2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.425 -8.865 1.425 -6.785 ;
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
      RECT -1.425 -8.865 1.425 -6.705 ;
      RECT -1.425 6.705 1.425 8.865 ;
      RECT 2.170 -1.000 2.580 1.000 ;
    LAYER met1 ;
      RECT -1.425 -6.785 1.425 -0.070 ;
      RECT -1.425 0.070 1.425 6.785 ;
  END
END rxhigh_w2p85_l13p57

END LIBRARY
