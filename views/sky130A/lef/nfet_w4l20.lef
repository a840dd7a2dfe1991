VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nfet_w4l20
  CLASS BLOCK ;
  FOREIGN nfet_w4l20 ;
  ORIGIN 10.540 3.050 ;
  SIZE 21.080 BY 5.440 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 10.025 -2.155 10.345 1.845 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.495 -2.155 1.495 1.845 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -10.345 -2.155 -10.025 1.845 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -10.415 -2.925 10.415 -2.515 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -10.415 -2.925 10.415 -2.515 ;
      RECT -10.225 -2.040 -10.055 1.730 ;
      RECT -1.495 1.955 1.495 2.285 ;
      RECT 10.055 -2.040 10.225 1.730 ;
    LAYER met1 ;
      RECT -1.495 1.845 1.495 2.265 ;
  END
END nfet_w4l20

END LIBRARY
