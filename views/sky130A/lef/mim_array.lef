VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mim_array
  CLASS BLOCK ;
  FOREIGN mim_array ;
  ORIGIN 9.000 5.165 ;
  SIZE 43.085 BY 29.530 ;
  PIN CA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT -6.880 14.510 -5.460 15.110 ;
    END
  END CA
  PIN CB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT -9.000 11.310 -7.580 11.910 ;
    END
  END CB
  PIN BOT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 17.020 18.700 18.020 19.700 ;
    END
  END BOT
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 13.600 23.740 15.600 24.240 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -4.760 -5.040 33.960 -4.540 ;
      RECT -4.760 -4.540 -4.260 23.740 ;
      RECT -4.760 23.740 33.460 24.240 ;
      RECT 33.460 -4.540 33.960 24.240 ;
    LAYER met1 ;
      RECT -4.760 -5.040 33.960 -4.540 ;
      RECT -4.760 -4.540 -4.260 23.740 ;
      RECT -4.760 23.740 13.600 24.240 ;
      RECT 15.600 23.740 33.960 24.240 ;
      RECT 33.460 -4.540 33.960 23.740 ;
    LAYER met3 ;
      RECT -2.920 -3.200 18.020 18.700 ;
      RECT -2.920 18.700 17.020 19.700 ;
      RECT -2.920 19.700 32.120 22.400 ;
      RECT 18.020 -3.200 32.120 19.700 ;
    LAYER met4 ;
      RECT -9.000 4.090 -7.580 11.310 ;
      RECT -6.880 7.290 -5.460 14.510 ;
      RECT -2.500 -2.500 2.500 2.500 ;
      RECT -2.500 3.900 2.500 8.900 ;
      RECT -2.500 10.300 2.500 15.300 ;
      RECT -2.500 16.700 2.500 21.700 ;
      RECT 2.500 -0.500 2.905 0.500 ;
      RECT 2.500 5.900 2.905 6.900 ;
      RECT 2.500 12.300 2.905 13.300 ;
      RECT 2.500 18.700 2.905 19.700 ;
      RECT 3.340 -2.500 8.340 2.500 ;
      RECT 3.340 3.900 8.340 8.900 ;
      RECT 3.340 10.300 8.340 15.300 ;
      RECT 3.340 16.700 8.340 21.700 ;
      RECT 8.340 -0.500 8.745 0.500 ;
      RECT 8.340 18.700 8.745 19.700 ;
      RECT 9.180 -2.500 14.180 2.500 ;
      RECT 9.180 3.900 14.180 8.900 ;
      RECT 9.180 10.300 14.180 15.300 ;
      RECT 9.180 16.700 14.180 21.700 ;
      RECT 14.180 -0.500 14.585 0.500 ;
      RECT 14.180 18.700 14.585 19.700 ;
      RECT 15.020 -2.500 20.020 2.500 ;
      RECT 15.020 3.900 20.020 8.900 ;
      RECT 15.020 10.300 20.020 15.300 ;
      RECT 15.020 16.700 20.020 21.700 ;
      RECT 20.020 -0.500 20.425 0.500 ;
      RECT 20.020 18.700 20.425 19.700 ;
      RECT 20.860 -2.500 25.860 2.500 ;
      RECT 20.860 3.900 25.860 8.900 ;
      RECT 20.860 10.300 25.860 15.300 ;
      RECT 20.860 16.700 25.860 21.700 ;
      RECT 25.860 -0.500 26.265 0.500 ;
      RECT 25.860 18.700 26.265 19.700 ;
      RECT 26.700 -2.500 31.700 2.500 ;
      RECT 26.700 3.900 31.700 8.900 ;
      RECT 26.700 10.300 31.700 15.300 ;
      RECT 26.700 16.700 31.700 21.700 ;
      RECT 31.700 -0.500 32.105 0.500 ;
      RECT 31.700 5.900 32.105 6.900 ;
      RECT 31.700 12.300 32.105 13.300 ;
      RECT 31.700 18.700 32.105 19.700 ;
    LAYER met5 ;
      RECT -9.000 4.000 25.860 5.600 ;
      RECT -9.000 10.400 20.020 12.000 ;
      RECT -6.880 7.200 20.020 8.800 ;
      RECT -6.880 13.600 25.860 15.200 ;
  END
END mim_array

END LIBRARY
