VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lvnmos_w10l10
  CLASS BLOCK ;
  FOREIGN lvnmos_w10l10 ;
  ORIGIN 5.475 5.820 ;
  SIZE 10.950 BY 11.110 ;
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
        RECT -5.445 -5.790 5.445 -5.490 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT -0.105 4.920 0.105 5.270 ;
  END
END lvnmos_w10l10

END LIBRARY
