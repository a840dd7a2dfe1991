VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pfet_w1p14_l20
  CLASS BLOCK ;
  FOREIGN pfet_w1p14_l20 ;
  ORIGIN 10.595 1.700 ;
  SIZE 21.190 BY 2.810 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 10.025 -0.745 10.345 0.395 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.495 -0.745 1.495 0.395 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -10.345 -0.745 -10.025 0.395 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -10.415 -1.520 10.415 -1.110 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -10.415 -1.520 10.415 -1.110 ;
      RECT -10.225 -0.680 -10.055 0.330 ;
      RECT -1.495 0.550 1.495 0.880 ;
      RECT 10.055 -0.680 10.225 0.330 ;
    LAYER met1 ;
      RECT -1.495 0.395 1.495 0.860 ;
  END
END pfet_w1p14_l20

END LIBRARY
