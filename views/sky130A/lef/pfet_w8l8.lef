VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfet_w8l8
  CLASS BLOCK ;
  FOREIGN pfet_w8l8 ;
  ORIGIN 4.595 5.130 ;
  SIZE 9.190 BY 9.670 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.025 -4.175 4.345 3.825 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.495 -4.175 1.495 3.825 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -4.345 -4.175 -4.025 3.825 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -4.415 -4.950 4.415 -4.540 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -4.415 -4.950 4.415 -4.540 ;
      RECT -4.225 -4.080 -4.055 3.730 ;
      RECT -1.495 3.980 1.495 4.310 ;
      RECT 4.055 -4.080 4.225 3.730 ;
    LAYER met1 ;
      RECT -1.495 3.825 1.495 4.290 ;
  END
END pfet_w8l8

END LIBRARY
