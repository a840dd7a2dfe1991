VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nfet_w8l8
  CLASS BLOCK ;
  FOREIGN nfet_w8l8 ;
  ORIGIN 4.540 5.050 ;
  SIZE 9.080 BY 9.440 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.025 -4.155 4.345 3.845 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.495 -4.155 1.495 3.845 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -4.345 -4.155 -4.025 3.845 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -4.415 -4.925 4.415 -4.515 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -4.415 -4.925 4.415 -4.515 ;
      RECT -4.225 -4.060 -4.055 3.750 ;
      RECT -1.495 3.955 1.495 4.285 ;
      RECT 4.055 -4.060 4.225 3.750 ;
    LAYER met1 ;
      RECT -1.495 3.845 1.495 4.265 ;
  END
END nfet_w8l8

END LIBRARY
