VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfetlvt_w4l16
  CLASS BLOCK ;
  FOREIGN pfetlvt_w4l16 ;
  ORIGIN 8.595 3.130 ;
  SIZE 17.190 BY 5.670 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.025 -2.175 8.345 1.825 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.495 -2.175 1.495 1.825 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -8.345 -2.175 -8.025 1.825 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -8.415 -2.950 8.415 -2.540 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -8.415 -2.950 8.415 -2.540 ;
      RECT -8.225 -2.060 -8.055 1.710 ;
      RECT -1.495 1.980 1.495 2.310 ;
      RECT 8.055 -2.060 8.225 1.710 ;
    LAYER met1 ;
      RECT -1.495 1.825 1.495 2.290 ;
  END
END pfetlvt_w4l16

END LIBRARY
