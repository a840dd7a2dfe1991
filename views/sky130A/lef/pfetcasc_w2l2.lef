VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfetcasc_w2l2
  CLASS BLOCK ;
  FOREIGN pfetcasc_w2l2 ;
  ORIGIN 2.305 2.130 ;
  SIZE 4.610 BY 3.670 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.735 -1.175 2.055 0.825 ;
    END
  END D
  PIN GC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.825 -1.175 1.595 0.825 ;
    END
  END GC
  PIN M
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.340 -1.175 0.660 0.825 ;
    END
  END M
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.595 -1.175 0.175 0.825 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -2.055 -1.175 -1.735 0.825 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -2.125 -1.950 2.125 -1.540 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -2.125 -1.950 2.125 -1.540 ;
      RECT -1.935 -1.190 -1.765 0.840 ;
      RECT -1.595 0.980 0.175 1.310 ;
      RECT 0.415 -1.190 0.585 0.840 ;
      RECT 0.825 0.980 1.595 1.310 ;
      RECT 1.765 -1.190 1.935 0.840 ;
    LAYER met1 ;
      RECT -1.595 0.825 0.175 1.290 ;
      RECT 0.825 0.825 1.595 1.290 ;
  END
END pfetcasc_w2l2

END LIBRARY
