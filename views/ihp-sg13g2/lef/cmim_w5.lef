VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmim_w5
  CLASS BLOCK ;
  FOREIGN cmim_w5 ;
  ORIGIN 4.050 4.000 ;
  SIZE 8.100 BY 8.000 ;
  PIN C0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -2.520 -2.950 2.520 2.950 ;
    END
  END C0
  PIN C1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 3.100 -1.000 4.050 1.000 ;
    END
  END C1
  OBS
    LAYER Metal5 ;
      RECT -4.050 -4.000 4.050 -1.000 ;
      RECT -4.050 -1.000 3.100 1.000 ;
      RECT -4.050 1.000 4.050 4.000 ;
  END
END cmim_w5

END LIBRARY
