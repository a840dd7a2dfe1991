VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pnp_w3p40
  CLASS BLOCK ;
  FOREIGN pnp_w3p40 ;
  ORIGIN 3.835 3.835 ;
  SIZE 7.670 BY 7.670 ;
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.000 3.300 1.000 3.710 ;
    END
  END C
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.000 2.300 1.000 2.710 ;
    END
  END B
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -1.500 -1.500 1.500 1.500 ;
    END
  END E
  OBS
    LAYER li1 ;
      RECT -3.710 -3.710 3.710 -3.300 ;
      RECT -3.710 -3.300 -3.300 3.300 ;
      RECT -3.710 3.300 3.300 3.710 ;
      RECT -2.710 -2.710 2.710 -2.300 ;
      RECT -2.710 -2.300 -2.300 2.300 ;
      RECT -2.710 2.300 2.300 2.710 ;
      RECT -1.700 -1.700 1.700 1.700 ;
      RECT 2.300 -2.300 2.710 2.710 ;
      RECT 3.300 -3.300 3.710 3.710 ;
    LAYER met1 ;
      RECT -3.710 -3.710 3.710 -3.300 ;
      RECT -3.710 -3.300 -3.300 3.300 ;
      RECT -3.710 3.300 -1.000 3.710 ;
      RECT -2.710 -2.710 2.710 -2.300 ;
      RECT -2.710 -2.300 -2.300 2.300 ;
      RECT -2.710 2.300 -1.000 2.710 ;
      RECT 1.000 2.300 2.710 2.710 ;
      RECT 1.000 3.300 3.710 3.710 ;
      RECT 2.300 -2.300 2.710 2.300 ;
      RECT 3.300 -3.300 3.710 3.300 ;
  END
END pnp_w3p40

END LIBRARY
