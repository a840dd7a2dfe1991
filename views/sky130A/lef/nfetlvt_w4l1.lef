VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nfetlvt_w4l1
  CLASS BLOCK ;
  FOREIGN nfetlvt_w4l1 ;
  ORIGIN 1.040 3.050 ;
  SIZE 2.080 BY 5.440 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.525 -2.155 0.845 1.845 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.385 -2.155 0.385 1.845 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.845 -2.155 -0.525 1.845 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.915 -2.925 0.915 -2.515 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -0.915 -2.925 0.915 -2.515 ;
      RECT -0.725 -2.040 -0.555 1.730 ;
      RECT -0.385 1.955 0.385 2.285 ;
      RECT 0.555 -2.040 0.725 1.730 ;
    LAYER met1 ;
      RECT -0.385 1.845 0.385 2.265 ;
  END
END nfetlvt_w4l1

END LIBRARY
