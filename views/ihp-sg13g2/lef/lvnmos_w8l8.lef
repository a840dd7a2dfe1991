VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lvnmos_w8l8
  CLASS BLOCK ;
  FOREIGN lvnmos_w8l8 ;
  ORIGIN 4.475 4.820 ;
  SIZE 8.950 BY 9.110 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.110 -4.080 4.320 3.920 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.105 -4.080 0.105 3.920 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -4.320 -4.080 -4.110 3.920 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -4.445 -4.790 4.445 -4.490 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT -0.105 3.920 0.105 4.270 ;
  END
END lvnmos_w8l8

END LIBRARY
