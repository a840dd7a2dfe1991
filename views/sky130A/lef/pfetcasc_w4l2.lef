VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfetcasc_w4l2
  CLASS BLOCK ;
  FOREIGN pfetcasc_w4l2 ;
  ORIGIN 2.305 3.130 ;
  SIZE 4.610 BY 5.670 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.735 -2.175 2.055 1.825 ;
    END
  END D
  PIN GC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.825 -2.175 1.595 1.825 ;
    END
  END GC
  PIN M
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.340 -2.175 0.660 1.825 ;
    END
  END M
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.595 -2.175 0.175 1.825 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -2.055 -2.175 -1.735 1.825 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -2.125 -2.950 2.125 -2.540 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -2.125 -2.950 2.125 -2.540 ;
      RECT -1.935 -2.060 -1.765 1.710 ;
      RECT -1.595 1.980 0.175 2.310 ;
      RECT 0.415 -2.060 0.585 1.710 ;
      RECT 0.825 1.980 1.595 2.310 ;
      RECT 1.765 -2.060 1.935 1.710 ;
    LAYER met1 ;
      RECT -1.595 1.825 0.175 2.290 ;
      RECT 0.825 1.825 1.595 2.290 ;
  END
END pfetcasc_w4l2

END LIBRARY
