VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lvnmos_w2l1
  CLASS BLOCK ;
  FOREIGN lvnmos_w2l1 ;
  ORIGIN 0.975 1.820 ;
  SIZE 1.950 BY 3.110 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.610 -1.080 0.820 0.920 ;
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
        RECT -0.820 -1.080 -0.610 0.920 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.945 -1.790 0.945 -1.490 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT -0.105 0.920 0.105 1.270 ;
  END
END lvnmos_w2l1

END LIBRARY
