VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mim_array
  CLASS BLOCK ;
  FOREIGN mim_array ;
  ORIGIN 12.230 5.130 ;
  SIZE 57.910 BY 34.260 ;
  PIN CA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -8.690 18.350 -6.790 18.950 ;
    END
  END CA
  PIN CB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER TopMetal1 ;
        RECT -12.230 14.350 -10.330 14.950 ;
    END
  END CB
  PIN BOT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal5 ;
        RECT 23.800 23.500 24.800 24.500 ;
    END
  END BOT
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.250 28.600 21.250 29.100 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -5.150 -5.100 45.650 -4.600 ;
      RECT -5.150 -4.600 -4.650 28.600 ;
      RECT -5.150 28.600 19.250 29.100 ;
      RECT 21.250 28.600 45.650 29.100 ;
      RECT 45.150 -4.600 45.650 28.600 ;
    LAYER Metal5 ;
      RECT -4.050 -4.000 24.800 23.500 ;
      RECT -4.050 23.500 23.800 24.500 ;
      RECT -4.050 24.500 44.550 28.000 ;
      RECT 24.800 -4.000 44.550 24.500 ;
    LAYER TopMetal1 ;
      RECT -12.230 5.050 -10.330 14.350 ;
      RECT -8.690 9.050 -6.790 18.350 ;
      RECT -2.520 -2.950 3.940 2.950 ;
      RECT -2.520 5.050 3.940 10.950 ;
      RECT -2.520 13.050 3.940 18.950 ;
      RECT -2.520 21.050 3.940 26.950 ;
      RECT 5.580 -2.950 12.040 2.950 ;
      RECT 5.580 5.050 10.620 10.950 ;
      RECT 5.580 13.050 10.620 18.950 ;
      RECT 5.580 21.050 12.040 26.950 ;
      RECT 13.680 -2.950 20.140 2.950 ;
      RECT 13.680 5.050 18.720 10.950 ;
      RECT 13.680 13.050 18.720 18.950 ;
      RECT 13.680 21.050 20.140 26.950 ;
      RECT 21.780 -2.950 28.240 2.950 ;
      RECT 21.780 5.050 26.820 10.950 ;
      RECT 21.780 13.050 26.820 18.950 ;
      RECT 21.780 21.050 28.240 26.950 ;
      RECT 29.880 -2.950 36.340 2.950 ;
      RECT 29.880 5.050 34.920 10.950 ;
      RECT 29.880 13.050 34.920 18.950 ;
      RECT 29.880 21.050 36.340 26.950 ;
      RECT 37.980 -2.950 44.440 2.950 ;
      RECT 37.980 5.050 44.440 10.950 ;
      RECT 37.980 13.050 44.440 18.950 ;
      RECT 37.980 21.050 44.440 26.950 ;
    LAYER TopMetal2 ;
      RECT -12.230 5.000 34.920 7.000 ;
      RECT -12.230 13.000 26.820 15.000 ;
      RECT -8.690 9.000 26.820 11.000 ;
      RECT -8.690 17.000 34.920 19.000 ;
  END
END mim_array

END LIBRARY
