VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nfet_w2l2
  CLASS BLOCK ;
  FOREIGN nfet_w2l2 ;
  ORIGIN 1.540 2.050 ;
  SIZE 3.080 BY 3.440 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.025 -1.155 1.345 0.845 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.885 -1.155 0.885 0.845 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.345 -1.155 -1.025 0.845 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.415 -1.925 1.415 -1.515 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -1.415 -1.925 1.415 -1.515 ;
      RECT -1.225 -1.170 -1.055 0.860 ;
      RECT -0.885 0.955 0.885 1.285 ;
      RECT 1.055 -1.170 1.225 0.860 ;
    LAYER met1 ;
      RECT -0.885 0.845 0.885 1.265 ;
  END
END nfet_w2l2

END LIBRARY
