VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nfet_w2l8
  CLASS BLOCK ;
  FOREIGN nfet_w2l8 ;
  ORIGIN 4.540 2.050 ;
  SIZE 9.080 BY 3.440 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.025 -1.155 4.345 0.845 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.495 -1.155 1.495 0.845 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -4.345 -1.155 -4.025 0.845 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -4.415 -1.925 4.415 -1.515 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -4.415 -1.925 4.415 -1.515 ;
      RECT -4.225 -1.170 -4.055 0.860 ;
      RECT -1.495 0.955 1.495 1.285 ;
      RECT 4.055 -1.170 4.225 0.860 ;
    LAYER met1 ;
      RECT -1.495 0.845 1.495 1.265 ;
  END
END nfet_w2l8

END LIBRARY
