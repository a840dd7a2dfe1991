VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mim_w5
  CLASS BLOCK ;
  FOREIGN mim_w5 ;
  ORIGIN 2.920 3.200 ;
  SIZE 5.840 BY 6.400 ;
  PIN C0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT -2.500 -2.500 2.500 2.500 ;
    END
  END C0
  PIN C1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -2.500 2.640 2.500 3.200 ;
    END
  END C1
  OBS
    LAYER met3 ;
      RECT -2.920 -3.200 2.500 2.640 ;
      RECT -2.920 2.640 -2.500 3.200 ;
      RECT 2.500 -3.200 2.920 3.200 ;
  END
END mim_w5

END LIBRARY
