VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfet_w2l2
  CLASS BLOCK ;
  FOREIGN pfet_w2l2 ;
  ORIGIN 1.595 2.130 ;
  SIZE 3.190 BY 3.670 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.025 -1.175 1.345 0.825 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.885 -1.175 0.885 0.825 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.345 -1.175 -1.025 0.825 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.415 -1.950 1.415 -1.540 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -1.415 -1.950 1.415 -1.540 ;
      RECT -1.225 -1.190 -1.055 0.840 ;
      RECT -0.885 0.980 0.885 1.310 ;
      RECT 1.055 -1.190 1.225 0.840 ;
    LAYER met1 ;
      RECT -0.885 0.825 0.885 1.290 ;
  END
END pfet_w2l2

END LIBRARY
