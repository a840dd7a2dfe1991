VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfetcasc_w4l20
  CLASS BLOCK ;
  FOREIGN pfetcasc_w4l20 ;
  ORIGIN 11.305 3.130 ;
  SIZE 22.610 BY 5.670 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 10.735 -2.175 11.055 1.825 ;
    END
  END D
  PIN GC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.825 -2.175 10.595 1.825 ;
    END
  END GC
  PIN M
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.340 -2.175 9.660 1.825 ;
    END
  END M
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -2.205 -2.175 0.785 1.825 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -11.055 -2.175 -10.735 1.825 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -11.125 -2.950 11.125 -2.540 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -11.125 -2.950 11.125 -2.540 ;
      RECT -10.935 -2.060 -10.765 1.710 ;
      RECT -2.205 1.980 0.785 2.310 ;
      RECT 9.415 -2.060 9.585 1.710 ;
      RECT 9.825 1.980 10.595 2.310 ;
      RECT 10.765 -2.060 10.935 1.710 ;
    LAYER met1 ;
      RECT -2.205 1.825 0.785 2.290 ;
      RECT 9.825 1.825 10.595 2.290 ;
  END
END pfetcasc_w4l20

END LIBRARY
