VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfetlvtcasc_w3p5_l2x20
  CLASS BLOCK ;
  FOREIGN pfetlvtcasc_w3p5_l2x20 ;
  ORIGIN 21.385 2.880 ;
  SIZE 42.770 BY 5.170 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 20.815 -1.925 21.135 1.575 ;
    END
  END D
  PIN GC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 19.905 -1.925 20.675 1.575 ;
    END
  END GC
  PIN M
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 19.445 -1.925 19.765 1.575 ;
    END
  END M
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -2.180 -1.925 0.810 1.575 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -21.135 -1.925 -20.815 1.575 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -21.205 -2.700 21.205 -2.290 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -21.205 -2.700 21.205 -2.290 ;
      RECT -21.015 -1.870 -20.845 1.520 ;
      RECT -2.180 1.730 0.810 2.060 ;
      RECT 19.520 -1.870 19.690 1.520 ;
      RECT 19.905 1.730 20.675 2.060 ;
      RECT 20.845 -1.870 21.015 1.520 ;
    LAYER met1 ;
      RECT -2.180 1.575 0.810 2.040 ;
      RECT 19.905 1.575 20.675 2.040 ;
  END
END pfetlvtcasc_w3p5_l2x20

END LIBRARY
