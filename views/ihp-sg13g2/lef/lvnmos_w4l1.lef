VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lvnmos_w4l1
  CLASS BLOCK ;
  FOREIGN lvnmos_w4l1 ;
  ORIGIN 0.975 2.820 ;
  SIZE 1.950 BY 5.110 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.610 -2.080 0.820 1.920 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.105 -2.080 0.105 1.920 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.820 -2.080 -0.610 1.920 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.945 -2.790 0.945 -2.490 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT -0.105 1.920 0.105 2.270 ;
  END
END lvnmos_w4l1

END LIBRARY
