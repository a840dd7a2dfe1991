VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfetcasc_w8l4
  CLASS BLOCK ;
  FOREIGN pfetcasc_w8l4 ;
  ORIGIN 3.305 5.130 ;
  SIZE 6.610 BY 9.670 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.735 -4.175 3.055 3.825 ;
    END
  END D
  PIN GC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.825 -4.175 2.595 3.825 ;
    END
  END GC
  PIN M
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.340 -4.175 1.660 3.825 ;
    END
  END M
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -2.205 -4.175 0.785 3.825 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -3.055 -4.175 -2.735 3.825 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -3.125 -4.950 3.125 -4.540 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -3.125 -4.950 3.125 -4.540 ;
      RECT -2.935 -4.080 -2.765 3.730 ;
      RECT -2.205 3.980 0.785 4.310 ;
      RECT 1.415 -4.080 1.585 3.730 ;
      RECT 1.825 3.980 2.595 4.310 ;
      RECT 2.765 -4.080 2.935 3.730 ;
    LAYER met1 ;
      RECT -2.205 3.825 0.785 4.290 ;
      RECT 1.825 3.825 2.595 4.290 ;
  END
END pfetcasc_w8l4

END LIBRARY
