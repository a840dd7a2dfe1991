VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rxhigh_w5p73_l30p68
  CLASS BLOCK ;
  FOREIGN rxhigh_w5p73_l30p68 ;
  ORIGIN 3.105 17.680 ;
  SIZE 7.250 BY 35.360 ;
  PIN R1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -2.865 15.340 2.865 17.420 ;
    END
  END R1
  PIN R2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT -2.865 -17.420 2.865 -15.340 ;
    END
  END R2
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.610 -1.000 4.020 1.000 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT -2.865 -17.420 2.865 -15.260 ;
      RECT -2.865 15.260 2.865 17.420 ;
      RECT 3.610 -1.000 4.020 1.000 ;
    LAYER met1 ;
      RECT -2.865 -15.340 2.865 -0.140 ;
      RECT -2.865 0.140 2.865 15.340 ;
  END
END rxhigh_w5p73_l30p68

END LIBRARY
