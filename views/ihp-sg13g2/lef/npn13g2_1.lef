VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO npn13g2_1
  CLASS BLOCK ;
  FOREIGN npn13g2_1 ;
  ORIGIN 3.360 3.565 ;
  SIZE 6.720 BY 7.130 ;
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.925 0.785 0.925 1.150 ;
    END
  END C
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.975 -1.550 0.975 -1.245 ;
    END
  END B
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.350 -1.055 0.350 0.595 ;
    END
  END E
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -1.000 2.855 1.000 3.355 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT -3.360 -3.565 3.360 -2.855 ;
      RECT -3.360 -2.855 -2.650 2.855 ;
      RECT -3.360 2.855 -1.000 3.355 ;
      RECT -3.360 3.355 3.360 3.565 ;
      RECT -1.500 0.200 -0.350 0.500 ;
      RECT -1.500 0.500 -1.200 1.800 ;
      RECT 1.000 2.855 3.360 3.355 ;
      RECT 2.650 -2.855 3.360 2.855 ;
    LAYER Metal2 ;
      RECT -1.600 1.450 -1.100 1.750 ;
  END
END npn13g2_1

END LIBRARY
