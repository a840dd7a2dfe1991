VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfetlvt_w2l1
  CLASS BLOCK ;
  FOREIGN pfetlvt_w2l1 ;
  ORIGIN 1.095 2.130 ;
  SIZE 2.190 BY 3.670 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.525 -1.175 0.845 0.825 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.385 -1.175 0.385 0.825 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.845 -1.175 -0.525 0.825 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -0.915 -1.950 0.915 -1.540 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -0.915 -1.950 0.915 -1.540 ;
      RECT -0.725 -1.190 -0.555 0.840 ;
      RECT -0.385 0.980 0.385 1.310 ;
      RECT 0.555 -1.190 0.725 0.840 ;
    LAYER met1 ;
      RECT -0.385 0.825 0.385 1.290 ;
  END
END pfetlvt_w2l1

END LIBRARY
