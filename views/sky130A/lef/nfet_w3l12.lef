VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nfet_w3l12
  CLASS BLOCK ;
  FOREIGN nfet_w3l12 ;
  ORIGIN 6.540 2.550 ;
  SIZE 13.080 BY 4.440 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.025 -1.655 6.345 1.345 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.495 -1.655 1.495 1.345 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -6.345 -1.655 -6.025 1.345 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -6.415 -2.425 6.415 -2.015 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -6.415 -2.425 6.415 -2.015 ;
      RECT -6.225 -1.510 -6.055 1.200 ;
      RECT -1.495 1.455 1.495 1.785 ;
      RECT 6.055 -1.510 6.225 1.200 ;
    LAYER met1 ;
      RECT -1.495 1.345 1.495 1.765 ;
  END
END nfet_w3l12

END LIBRARY
