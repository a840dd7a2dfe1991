VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nfet_w20l20
  CLASS BLOCK ;
  FOREIGN nfet_w20l20 ;
  ORIGIN 10.540 11.050 ;
  SIZE 21.080 BY 22.100 ;
  PIN D
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 10.025 -10.155 10.345 9.845 ;
    END
  END D
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.495 -10.155 1.495 9.845 ;
    END
  END G
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -10.345 -10.155 -10.025 9.845 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -10.415 -10.925 10.415 -10.515 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -10.415 -10.925 10.415 -10.515 ;
      RECT -10.415 10.515 10.415 10.925 ;
      RECT -10.225 -10.010 -10.055 9.700 ;
      RECT -1.495 9.955 1.495 10.285 ;
      RECT 10.055 -10.010 10.225 9.700 ;
    LAYER met1 ;
      RECT -10.415 10.515 10.415 10.925 ;
      RECT -1.495 9.845 1.495 10.265 ;
  END
END nfet_w20l20

END LIBRARY
