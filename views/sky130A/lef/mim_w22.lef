VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mim_w22
  CLASS BLOCK ;
  FOREIGN mim_w22 ;
  ORIGIN 11.420 11.420 ;
  SIZE 22.840 BY 22.840 ;
  PIN C0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT -11.000 -11.000 11.000 11.000 ;
    END
  END C0
  PIN C1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -11.000 11.140 11.000 11.420 ;
    END
  END C1
  OBS
    LAYER met3 ;
      RECT -11.420 -11.420 11.000 11.140 ;
      RECT -11.420 11.140 -11.000 11.420 ;
      RECT 11.000 -11.420 11.420 11.420 ;
  END
END mim_w22

END LIBRARY
