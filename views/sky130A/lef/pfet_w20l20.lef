VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfet_w20l20
  CLASS BLOCK ;
  FOREIGN pfet_w20l20 ;
  ORIGIN 10.595 11.130 ;
  SIZE 21.190 BY 22.260 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 10.025 -10.175 10.345 9.825 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.495 -10.175 1.495 9.825 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -10.345 -10.175 -10.025 9.825 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -10.415 -10.950 10.415 -10.540 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -10.415 -10.950 10.415 -10.540 ;
      RECT -10.415 10.540 10.415 10.950 ;
      RECT -10.225 -10.030 -10.055 9.680 ;
      RECT -1.495 9.980 1.495 10.310 ;
      RECT 10.055 -10.030 10.225 9.680 ;
    LAYER met1 ;
      RECT -10.415 10.540 10.415 10.950 ;
      RECT -1.495 9.825 1.495 10.290 ;
  END
END pfet_w20l20

END LIBRARY
