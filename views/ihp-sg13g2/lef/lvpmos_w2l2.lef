VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lvpmos_w2l2
  CLASS BLOCK ;
  FOREIGN lvpmos_w2l2 ;
  ORIGIN 1.760 1.990 ;
  SIZE 3.520 BY 3.440 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.110 -1.080 1.320 0.920 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.105 -1.080 0.105 0.920 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -1.320 -1.080 -1.110 0.920 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -1.520 -1.750 1.520 -1.450 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT -0.105 0.920 0.105 1.270 ;
  END
END lvpmos_w2l2

END LIBRARY
