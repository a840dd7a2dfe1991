VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lvpmos_w10l10
  CLASS BLOCK ;
  FOREIGN lvpmos_w10l10 ;
  ORIGIN 5.760 5.990 ;
  SIZE 11.520 BY 11.440 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.110 -5.080 5.320 4.920 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.105 -5.080 0.105 4.920 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -5.320 -5.080 -5.110 4.920 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -5.520 -5.750 5.520 -5.450 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT -0.105 4.920 0.105 5.270 ;
  END
END lvpmos_w10l10

END LIBRARY
