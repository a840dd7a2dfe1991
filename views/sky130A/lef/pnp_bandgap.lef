VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pnp_bandgap
  CLASS BLOCK ;
  FOREIGN pnp_bandgap ;
  ORIGIN 9.410 4.335 ;
  SIZE 58.265 BY 53.190 ;
  PIN E1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -9.410 21.200 -8.810 21.520 ;
    END
  END E1
  PIN E8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -5.510 29.245 -4.910 29.845 ;
    END
  END E8
  PIN E2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -6.810 35.765 -6.210 36.365 ;
    END
  END E2
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -8.110 39.170 -7.510 39.770 ;
    END
  END B
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 21.260 48.230 23.260 48.730 ;
    END
  END C
  OBS
    LAYER li1 ;
      RECT -4.210 -4.210 48.730 -3.300 ;
      RECT -4.210 -3.300 -3.300 3.300 ;
      RECT -4.210 3.300 47.820 4.120 ;
      RECT -4.210 4.120 -3.300 10.720 ;
      RECT -4.210 10.720 47.820 11.540 ;
      RECT -4.210 11.540 -3.300 18.140 ;
      RECT -4.210 18.140 47.820 18.960 ;
      RECT -4.210 18.960 -3.300 25.560 ;
      RECT -4.210 25.560 47.820 26.380 ;
      RECT -4.210 26.380 -3.300 32.980 ;
      RECT -4.210 32.980 47.820 33.800 ;
      RECT -4.210 33.800 -3.300 40.400 ;
      RECT -4.210 40.400 47.820 41.220 ;
      RECT -4.210 41.220 -3.300 47.820 ;
      RECT -4.210 47.820 47.820 48.730 ;
      RECT -2.710 -2.710 2.710 -2.300 ;
      RECT -2.710 -2.300 -2.300 2.300 ;
      RECT -2.710 2.300 2.300 2.710 ;
      RECT -2.710 4.710 2.710 5.120 ;
      RECT -2.710 5.120 -2.300 9.720 ;
      RECT -2.710 9.720 2.300 10.130 ;
      RECT -2.710 12.130 2.710 12.540 ;
      RECT -2.710 12.540 -2.300 17.140 ;
      RECT -2.710 17.140 2.300 17.550 ;
      RECT -2.710 19.550 2.710 19.960 ;
      RECT -2.710 19.960 -2.300 24.560 ;
      RECT -2.710 24.560 2.300 24.970 ;
      RECT -2.710 26.970 2.710 27.380 ;
      RECT -2.710 27.380 -2.300 31.980 ;
      RECT -2.710 31.980 2.300 32.390 ;
      RECT -2.710 34.390 2.710 34.800 ;
      RECT -2.710 34.800 -2.300 39.400 ;
      RECT -2.710 39.400 2.300 39.810 ;
      RECT -2.710 41.810 2.710 42.220 ;
      RECT -2.710 42.220 -2.300 46.820 ;
      RECT -2.710 46.820 2.300 47.230 ;
      RECT -1.700 -1.700 1.700 1.700 ;
      RECT -1.700 5.720 1.700 9.120 ;
      RECT -1.700 13.140 1.700 16.540 ;
      RECT -1.700 20.560 1.700 23.960 ;
      RECT -1.700 27.980 1.700 31.380 ;
      RECT -1.700 35.400 1.700 38.800 ;
      RECT -1.700 42.820 1.700 46.220 ;
      RECT 2.300 -2.300 2.710 2.710 ;
      RECT 2.300 5.120 2.710 10.130 ;
      RECT 2.300 12.540 2.710 17.550 ;
      RECT 2.300 19.960 2.710 24.970 ;
      RECT 2.300 27.380 2.710 32.390 ;
      RECT 2.300 34.800 2.710 39.810 ;
      RECT 2.300 42.220 2.710 47.230 ;
      RECT 3.300 -3.300 4.120 3.300 ;
      RECT 3.300 4.120 4.120 10.720 ;
      RECT 3.300 11.540 4.120 18.140 ;
      RECT 3.300 18.960 4.120 25.560 ;
      RECT 3.300 26.380 4.120 32.980 ;
      RECT 3.300 33.800 4.120 40.400 ;
      RECT 3.300 41.220 4.120 47.820 ;
      RECT 4.710 -2.710 10.130 -2.300 ;
      RECT 4.710 -2.300 5.120 2.300 ;
      RECT 4.710 2.300 9.720 2.710 ;
      RECT 4.710 4.710 10.130 5.120 ;
      RECT 4.710 5.120 5.120 9.720 ;
      RECT 4.710 9.720 9.720 10.130 ;
      RECT 4.710 12.130 10.130 12.540 ;
      RECT 4.710 12.540 5.120 17.140 ;
      RECT 4.710 17.140 9.720 17.550 ;
      RECT 4.710 19.550 10.130 19.960 ;
      RECT 4.710 19.960 5.120 24.560 ;
      RECT 4.710 24.560 9.720 24.970 ;
      RECT 4.710 26.970 10.130 27.380 ;
      RECT 4.710 27.380 5.120 31.980 ;
      RECT 4.710 31.980 9.720 32.390 ;
      RECT 4.710 34.390 10.130 34.800 ;
      RECT 4.710 34.800 5.120 39.400 ;
      RECT 4.710 39.400 9.720 39.810 ;
      RECT 4.710 41.810 10.130 42.220 ;
      RECT 4.710 42.220 5.120 46.820 ;
      RECT 4.710 46.820 9.720 47.230 ;
      RECT 5.720 -1.700 9.120 1.700 ;
      RECT 5.720 5.720 9.120 9.120 ;
      RECT 5.720 13.140 9.120 16.540 ;
      RECT 5.720 20.560 9.120 23.960 ;
      RECT 5.720 27.980 9.120 31.380 ;
      RECT 5.720 35.400 9.120 38.800 ;
      RECT 5.720 42.820 9.120 46.220 ;
      RECT 9.720 -2.300 10.130 2.710 ;
      RECT 9.720 5.120 10.130 10.130 ;
      RECT 9.720 12.540 10.130 17.550 ;
      RECT 9.720 19.960 10.130 24.970 ;
      RECT 9.720 27.380 10.130 32.390 ;
      RECT 9.720 34.800 10.130 39.810 ;
      RECT 9.720 42.220 10.130 47.230 ;
      RECT 10.720 -3.300 11.540 3.300 ;
      RECT 10.720 4.120 11.540 10.720 ;
      RECT 10.720 11.540 11.540 18.140 ;
      RECT 10.720 18.960 11.540 25.560 ;
      RECT 10.720 26.380 11.540 32.980 ;
      RECT 10.720 33.800 11.540 40.400 ;
      RECT 10.720 41.220 11.540 47.820 ;
      RECT 12.130 -2.710 17.550 -2.300 ;
      RECT 12.130 -2.300 12.540 2.300 ;
      RECT 12.130 2.300 17.140 2.710 ;
      RECT 12.130 4.710 17.550 5.120 ;
      RECT 12.130 5.120 12.540 9.720 ;
      RECT 12.130 9.720 17.140 10.130 ;
      RECT 12.130 12.130 17.550 12.540 ;
      RECT 12.130 12.540 12.540 17.140 ;
      RECT 12.130 17.140 17.140 17.550 ;
      RECT 12.130 19.550 17.550 19.960 ;
      RECT 12.130 19.960 12.540 24.560 ;
      RECT 12.130 24.560 17.140 24.970 ;
      RECT 12.130 26.970 17.550 27.380 ;
      RECT 12.130 27.380 12.540 31.980 ;
      RECT 12.130 31.980 17.140 32.390 ;
      RECT 12.130 34.390 17.550 34.800 ;
      RECT 12.130 34.800 12.540 39.400 ;
      RECT 12.130 39.400 17.140 39.810 ;
      RECT 12.130 41.810 17.550 42.220 ;
      RECT 12.130 42.220 12.540 46.820 ;
      RECT 12.130 46.820 17.140 47.230 ;
      RECT 13.140 -1.700 16.540 1.700 ;
      RECT 13.140 5.720 16.540 9.120 ;
      RECT 13.140 13.140 16.540 16.540 ;
      RECT 13.140 20.560 16.540 23.960 ;
      RECT 13.140 27.980 16.540 31.380 ;
      RECT 13.140 35.400 16.540 38.800 ;
      RECT 13.140 42.820 16.540 46.220 ;
      RECT 17.140 -2.300 17.550 2.710 ;
      RECT 17.140 5.120 17.550 10.130 ;
      RECT 17.140 12.540 17.550 17.550 ;
      RECT 17.140 19.960 17.550 24.970 ;
      RECT 17.140 27.380 17.550 32.390 ;
      RECT 17.140 34.800 17.550 39.810 ;
      RECT 17.140 42.220 17.550 47.230 ;
      RECT 18.140 -3.300 18.960 3.300 ;
      RECT 18.140 4.120 18.960 10.720 ;
      RECT 18.140 11.540 18.960 18.140 ;
      RECT 18.140 18.960 18.960 25.560 ;
      RECT 18.140 26.380 18.960 32.980 ;
      RECT 18.140 33.800 18.960 40.400 ;
      RECT 18.140 41.220 18.960 47.820 ;
      RECT 19.550 -2.710 24.970 -2.300 ;
      RECT 19.550 -2.300 19.960 2.300 ;
      RECT 19.550 2.300 24.560 2.710 ;
      RECT 19.550 4.710 24.970 5.120 ;
      RECT 19.550 5.120 19.960 9.720 ;
      RECT 19.550 9.720 24.560 10.130 ;
      RECT 19.550 12.130 24.970 12.540 ;
      RECT 19.550 12.540 19.960 17.140 ;
      RECT 19.550 17.140 24.560 17.550 ;
      RECT 19.550 19.550 24.970 19.960 ;
      RECT 19.550 19.960 19.960 24.560 ;
      RECT 19.550 24.560 24.560 24.970 ;
      RECT 19.550 26.970 24.970 27.380 ;
      RECT 19.550 27.380 19.960 31.980 ;
      RECT 19.550 31.980 24.560 32.390 ;
      RECT 19.550 34.390 24.970 34.800 ;
      RECT 19.550 34.800 19.960 39.400 ;
      RECT 19.550 39.400 24.560 39.810 ;
      RECT 19.550 41.810 24.970 42.220 ;
      RECT 19.550 42.220 19.960 46.820 ;
      RECT 19.550 46.820 24.560 47.230 ;
      RECT 20.560 -1.700 23.960 1.700 ;
      RECT 20.560 5.720 23.960 9.120 ;
      RECT 20.560 13.140 23.960 16.540 ;
      RECT 20.560 20.560 23.960 23.960 ;
      RECT 20.560 27.980 23.960 31.380 ;
      RECT 20.560 35.400 23.960 38.800 ;
      RECT 20.560 42.820 23.960 46.220 ;
      RECT 24.560 -2.300 24.970 2.710 ;
      RECT 24.560 5.120 24.970 10.130 ;
      RECT 24.560 12.540 24.970 17.550 ;
      RECT 24.560 19.960 24.970 24.970 ;
      RECT 24.560 27.380 24.970 32.390 ;
      RECT 24.560 34.800 24.970 39.810 ;
      RECT 24.560 42.220 24.970 47.230 ;
      RECT 25.560 -3.300 26.380 3.300 ;
      RECT 25.560 4.120 26.380 10.720 ;
      RECT 25.560 11.540 26.380 18.140 ;
      RECT 25.560 18.960 26.380 25.560 ;
      RECT 25.560 26.380 26.380 32.980 ;
      RECT 25.560 33.800 26.380 40.400 ;
      RECT 25.560 41.220 26.380 47.820 ;
      RECT 26.970 -2.710 32.390 -2.300 ;
      RECT 26.970 -2.300 27.380 2.300 ;
      RECT 26.970 2.300 31.980 2.710 ;
      RECT 26.970 4.710 32.390 5.120 ;
      RECT 26.970 5.120 27.380 9.720 ;
      RECT 26.970 9.720 31.980 10.130 ;
      RECT 26.970 12.130 32.390 12.540 ;
      RECT 26.970 12.540 27.380 17.140 ;
      RECT 26.970 17.140 31.980 17.550 ;
      RECT 26.970 19.550 32.390 19.960 ;
      RECT 26.970 19.960 27.380 24.560 ;
      RECT 26.970 24.560 31.980 24.970 ;
      RECT 26.970 26.970 32.390 27.380 ;
      RECT 26.970 27.380 27.380 31.980 ;
      RECT 26.970 31.980 31.980 32.390 ;
      RECT 26.970 34.390 32.390 34.800 ;
      RECT 26.970 34.800 27.380 39.400 ;
      RECT 26.970 39.400 31.980 39.810 ;
      RECT 26.970 41.810 32.390 42.220 ;
      RECT 26.970 42.220 27.380 46.820 ;
      RECT 26.970 46.820 31.980 47.230 ;
      RECT 27.980 -1.700 31.380 1.700 ;
      RECT 27.980 5.720 31.380 9.120 ;
      RECT 27.980 13.140 31.380 16.540 ;
      RECT 27.980 20.560 31.380 23.960 ;
      RECT 27.980 27.980 31.380 31.380 ;
      RECT 27.980 35.400 31.380 38.800 ;
      RECT 27.980 42.820 31.380 46.220 ;
      RECT 31.980 -2.300 32.390 2.710 ;
      RECT 31.980 5.120 32.390 10.130 ;
      RECT 31.980 12.540 32.390 17.550 ;
      RECT 31.980 19.960 32.390 24.970 ;
      RECT 31.980 27.380 32.390 32.390 ;
      RECT 31.980 34.800 32.390 39.810 ;
      RECT 31.980 42.220 32.390 47.230 ;
      RECT 32.980 -3.300 33.800 3.300 ;
      RECT 32.980 4.120 33.800 10.720 ;
      RECT 32.980 11.540 33.800 18.140 ;
      RECT 32.980 18.960 33.800 25.560 ;
      RECT 32.980 26.380 33.800 32.980 ;
      RECT 32.980 33.800 33.800 40.400 ;
      RECT 32.980 41.220 33.800 47.820 ;
      RECT 34.390 -2.710 39.810 -2.300 ;
      RECT 34.390 -2.300 34.800 2.300 ;
      RECT 34.390 2.300 39.400 2.710 ;
      RECT 34.390 4.710 39.810 5.120 ;
      RECT 34.390 5.120 34.800 9.720 ;
      RECT 34.390 9.720 39.400 10.130 ;
      RECT 34.390 12.130 39.810 12.540 ;
      RECT 34.390 12.540 34.800 17.140 ;
      RECT 34.390 17.140 39.400 17.550 ;
      RECT 34.390 19.550 39.810 19.960 ;
      RECT 34.390 19.960 34.800 24.560 ;
      RECT 34.390 24.560 39.400 24.970 ;
      RECT 34.390 26.970 39.810 27.380 ;
      RECT 34.390 27.380 34.800 31.980 ;
      RECT 34.390 31.980 39.400 32.390 ;
      RECT 34.390 34.390 39.810 34.800 ;
      RECT 34.390 34.800 34.800 39.400 ;
      RECT 34.390 39.400 39.400 39.810 ;
      RECT 34.390 41.810 39.810 42.220 ;
      RECT 34.390 42.220 34.800 46.820 ;
      RECT 34.390 46.820 39.400 47.230 ;
      RECT 35.400 -1.700 38.800 1.700 ;
      RECT 35.400 5.720 38.800 9.120 ;
      RECT 35.400 13.140 38.800 16.540 ;
      RECT 35.400 20.560 38.800 23.960 ;
      RECT 35.400 27.980 38.800 31.380 ;
      RECT 35.400 35.400 38.800 38.800 ;
      RECT 35.400 42.820 38.800 46.220 ;
      RECT 39.400 -2.300 39.810 2.710 ;
      RECT 39.400 5.120 39.810 10.130 ;
      RECT 39.400 12.540 39.810 17.550 ;
      RECT 39.400 19.960 39.810 24.970 ;
      RECT 39.400 27.380 39.810 32.390 ;
      RECT 39.400 34.800 39.810 39.810 ;
      RECT 39.400 42.220 39.810 47.230 ;
      RECT 40.400 -3.300 41.220 3.300 ;
      RECT 40.400 4.120 41.220 10.720 ;
      RECT 40.400 11.540 41.220 18.140 ;
      RECT 40.400 18.960 41.220 25.560 ;
      RECT 40.400 26.380 41.220 32.980 ;
      RECT 40.400 33.800 41.220 40.400 ;
      RECT 40.400 41.220 41.220 47.820 ;
      RECT 41.810 -2.710 47.230 -2.300 ;
      RECT 41.810 -2.300 42.220 2.300 ;
      RECT 41.810 2.300 46.820 2.710 ;
      RECT 41.810 4.710 47.230 5.120 ;
      RECT 41.810 5.120 42.220 9.720 ;
      RECT 41.810 9.720 46.820 10.130 ;
      RECT 41.810 12.130 47.230 12.540 ;
      RECT 41.810 12.540 42.220 17.140 ;
      RECT 41.810 17.140 46.820 17.550 ;
      RECT 41.810 19.550 47.230 19.960 ;
      RECT 41.810 19.960 42.220 24.560 ;
      RECT 41.810 24.560 46.820 24.970 ;
      RECT 41.810 26.970 47.230 27.380 ;
      RECT 41.810 27.380 42.220 31.980 ;
      RECT 41.810 31.980 46.820 32.390 ;
      RECT 41.810 34.390 47.230 34.800 ;
      RECT 41.810 34.800 42.220 39.400 ;
      RECT 41.810 39.400 46.820 39.810 ;
      RECT 41.810 41.810 47.230 42.220 ;
      RECT 41.810 42.220 42.220 46.820 ;
      RECT 41.810 46.820 46.820 47.230 ;
      RECT 42.820 -1.700 46.220 1.700 ;
      RECT 42.820 5.720 46.220 9.120 ;
      RECT 42.820 13.140 46.220 16.540 ;
      RECT 42.820 20.560 46.220 23.960 ;
      RECT 42.820 27.980 46.220 31.380 ;
      RECT 42.820 35.400 46.220 38.800 ;
      RECT 42.820 42.820 46.220 46.220 ;
      RECT 46.820 -2.300 47.230 2.710 ;
      RECT 46.820 5.120 47.230 10.130 ;
      RECT 46.820 12.540 47.230 17.550 ;
      RECT 46.820 19.960 47.230 24.970 ;
      RECT 46.820 27.380 47.230 32.390 ;
      RECT 46.820 34.800 47.230 39.810 ;
      RECT 46.820 42.220 47.230 47.230 ;
      RECT 47.820 -3.300 48.730 48.730 ;
    LAYER met1 ;
      RECT -4.210 -4.210 48.730 -3.300 ;
      RECT -4.210 -3.300 -3.300 3.300 ;
      RECT -4.210 3.300 47.820 4.120 ;
      RECT -4.210 4.120 -3.300 10.720 ;
      RECT -4.210 10.720 47.820 11.540 ;
      RECT -4.210 11.540 -3.300 18.140 ;
      RECT -4.210 18.140 47.820 18.960 ;
      RECT -4.210 18.960 -3.300 25.560 ;
      RECT -4.210 25.560 47.820 26.380 ;
      RECT -4.210 26.380 -3.300 32.980 ;
      RECT -4.210 32.980 47.820 33.800 ;
      RECT -4.210 33.800 -3.300 40.400 ;
      RECT -4.210 40.400 47.820 41.220 ;
      RECT -4.210 41.220 -3.300 47.820 ;
      RECT -4.210 47.820 48.730 48.230 ;
      RECT -4.210 48.230 21.260 48.730 ;
      RECT -2.710 -2.710 2.710 -2.300 ;
      RECT -2.710 -2.300 -2.300 2.300 ;
      RECT -2.710 2.300 2.300 2.710 ;
      RECT -2.710 4.710 2.710 5.120 ;
      RECT -2.710 5.120 -2.300 9.720 ;
      RECT -2.710 9.720 2.300 10.130 ;
      RECT -2.710 12.130 2.710 12.540 ;
      RECT -2.710 12.540 -2.300 17.140 ;
      RECT -2.710 17.140 2.300 17.550 ;
      RECT -2.710 19.550 2.710 19.960 ;
      RECT -2.710 19.960 -2.300 24.560 ;
      RECT -2.710 24.560 2.300 24.970 ;
      RECT -2.710 26.970 2.710 27.380 ;
      RECT -2.710 27.380 -2.300 31.980 ;
      RECT -2.710 31.980 2.300 32.390 ;
      RECT -2.710 34.390 2.710 34.800 ;
      RECT -2.710 34.800 -2.300 39.400 ;
      RECT -2.710 39.400 2.300 39.810 ;
      RECT -2.710 41.810 2.710 42.220 ;
      RECT -2.710 42.220 -2.300 46.820 ;
      RECT -2.710 46.820 2.300 47.230 ;
      RECT -1.500 -1.500 1.500 1.500 ;
      RECT -1.500 5.920 1.500 8.920 ;
      RECT -1.500 13.340 1.500 16.340 ;
      RECT -1.500 20.760 1.500 23.760 ;
      RECT -1.500 28.180 1.500 31.180 ;
      RECT -1.500 35.600 1.500 38.600 ;
      RECT -1.500 43.020 1.500 46.020 ;
      RECT -0.300 1.500 0.300 2.300 ;
      RECT -0.300 2.710 0.300 3.300 ;
      RECT -0.300 8.920 0.300 9.720 ;
      RECT -0.300 10.130 0.300 10.720 ;
      RECT -0.300 16.340 0.300 17.140 ;
      RECT -0.300 17.550 0.300 18.140 ;
      RECT -0.300 23.760 0.300 24.560 ;
      RECT -0.300 24.970 0.300 25.560 ;
      RECT -0.300 31.180 0.300 31.980 ;
      RECT -0.300 32.390 0.300 32.980 ;
      RECT -0.300 38.600 0.300 39.400 ;
      RECT -0.300 39.810 0.300 40.400 ;
      RECT -0.300 46.020 0.300 46.820 ;
      RECT -0.300 47.230 0.300 47.820 ;
      RECT 2.300 -2.300 2.710 2.710 ;
      RECT 2.300 5.120 2.710 10.130 ;
      RECT 2.300 12.540 2.710 17.550 ;
      RECT 2.300 19.960 2.710 24.970 ;
      RECT 2.300 27.380 2.710 32.390 ;
      RECT 2.300 34.800 2.710 39.810 ;
      RECT 2.300 42.220 2.710 47.230 ;
      RECT 3.300 -3.300 4.120 3.300 ;
      RECT 3.300 4.120 4.120 10.720 ;
      RECT 3.300 11.540 4.120 18.140 ;
      RECT 3.300 18.960 4.120 25.560 ;
      RECT 3.300 26.380 4.120 32.980 ;
      RECT 3.300 33.800 4.120 40.400 ;
      RECT 3.300 41.220 4.120 47.820 ;
      RECT 4.710 -2.710 10.130 -2.300 ;
      RECT 4.710 -2.300 5.120 2.300 ;
      RECT 4.710 2.300 9.720 2.710 ;
      RECT 4.710 4.710 10.130 5.120 ;
      RECT 4.710 5.120 5.120 9.720 ;
      RECT 4.710 9.720 9.720 10.130 ;
      RECT 4.710 12.130 10.130 12.540 ;
      RECT 4.710 12.540 5.120 17.140 ;
      RECT 4.710 17.140 9.720 17.550 ;
      RECT 4.710 19.550 10.130 19.960 ;
      RECT 4.710 19.960 5.120 24.560 ;
      RECT 4.710 24.560 9.720 24.970 ;
      RECT 4.710 26.970 10.130 27.380 ;
      RECT 4.710 27.380 5.120 31.980 ;
      RECT 4.710 31.980 9.720 32.390 ;
      RECT 4.710 34.390 10.130 34.800 ;
      RECT 4.710 34.800 5.120 39.400 ;
      RECT 4.710 39.400 9.720 39.810 ;
      RECT 4.710 41.810 10.130 42.220 ;
      RECT 4.710 42.220 5.120 46.820 ;
      RECT 4.710 46.820 9.720 47.230 ;
      RECT 5.920 -1.500 8.920 1.500 ;
      RECT 5.920 5.920 8.920 8.920 ;
      RECT 5.920 13.340 8.920 16.340 ;
      RECT 5.920 20.760 8.920 23.760 ;
      RECT 5.920 28.180 8.920 31.180 ;
      RECT 5.920 35.600 8.920 38.600 ;
      RECT 5.920 43.020 8.920 46.020 ;
      RECT 7.120 1.500 7.720 2.300 ;
      RECT 7.120 2.710 7.720 3.300 ;
      RECT 7.120 46.020 7.720 46.820 ;
      RECT 7.120 47.230 7.720 47.820 ;
      RECT 9.720 -2.300 10.130 2.710 ;
      RECT 9.720 5.120 10.130 10.130 ;
      RECT 9.720 12.540 10.130 17.550 ;
      RECT 9.720 19.960 10.130 24.970 ;
      RECT 9.720 27.380 10.130 32.390 ;
      RECT 9.720 34.800 10.130 39.810 ;
      RECT 9.720 42.220 10.130 47.230 ;
      RECT 10.720 -3.300 11.540 3.300 ;
      RECT 10.720 4.120 11.540 10.720 ;
      RECT 10.720 11.540 11.540 18.140 ;
      RECT 10.720 18.960 11.540 25.560 ;
      RECT 10.720 26.380 11.540 32.980 ;
      RECT 10.720 33.800 11.540 40.400 ;
      RECT 10.720 41.220 11.540 47.820 ;
      RECT 12.130 -2.710 17.550 -2.300 ;
      RECT 12.130 -2.300 12.540 2.300 ;
      RECT 12.130 2.300 17.140 2.710 ;
      RECT 12.130 4.710 17.550 5.120 ;
      RECT 12.130 5.120 12.540 9.720 ;
      RECT 12.130 9.720 17.140 10.130 ;
      RECT 12.130 12.130 17.550 12.540 ;
      RECT 12.130 12.540 12.540 17.140 ;
      RECT 12.130 17.140 17.140 17.550 ;
      RECT 12.130 19.550 17.550 19.960 ;
      RECT 12.130 19.960 12.540 24.560 ;
      RECT 12.130 24.560 17.140 24.970 ;
      RECT 12.130 26.970 17.550 27.380 ;
      RECT 12.130 27.380 12.540 31.980 ;
      RECT 12.130 31.980 17.140 32.390 ;
      RECT 12.130 34.390 17.550 34.800 ;
      RECT 12.130 34.800 12.540 39.400 ;
      RECT 12.130 39.400 17.140 39.810 ;
      RECT 12.130 41.810 17.550 42.220 ;
      RECT 12.130 42.220 12.540 46.820 ;
      RECT 12.130 46.820 17.140 47.230 ;
      RECT 13.340 -1.500 16.340 1.500 ;
      RECT 13.340 5.920 16.340 8.920 ;
      RECT 13.340 13.340 16.340 16.340 ;
      RECT 13.340 20.760 16.340 23.760 ;
      RECT 13.340 28.180 16.340 31.180 ;
      RECT 13.340 35.600 16.340 38.600 ;
      RECT 13.340 43.020 16.340 46.020 ;
      RECT 14.540 1.500 15.140 2.300 ;
      RECT 14.540 2.710 15.140 3.300 ;
      RECT 14.540 46.020 15.140 46.820 ;
      RECT 14.540 47.230 15.140 47.820 ;
      RECT 17.140 -2.300 17.550 2.710 ;
      RECT 17.140 5.120 17.550 10.130 ;
      RECT 17.140 12.540 17.550 17.550 ;
      RECT 17.140 19.960 17.550 24.970 ;
      RECT 17.140 27.380 17.550 32.390 ;
      RECT 17.140 34.800 17.550 39.810 ;
      RECT 17.140 42.220 17.550 47.230 ;
      RECT 18.140 -3.300 18.960 3.300 ;
      RECT 18.140 4.120 18.960 10.720 ;
      RECT 18.140 11.540 18.960 18.140 ;
      RECT 18.140 18.960 18.960 25.560 ;
      RECT 18.140 26.380 18.960 32.980 ;
      RECT 18.140 33.800 18.960 40.400 ;
      RECT 18.140 41.220 18.960 47.820 ;
      RECT 19.550 -2.710 24.970 -2.300 ;
      RECT 19.550 -2.300 19.960 2.300 ;
      RECT 19.550 2.300 24.560 2.710 ;
      RECT 19.550 4.710 24.970 5.120 ;
      RECT 19.550 5.120 19.960 9.720 ;
      RECT 19.550 9.720 24.560 10.130 ;
      RECT 19.550 12.130 24.970 12.540 ;
      RECT 19.550 12.540 19.960 17.140 ;
      RECT 19.550 17.140 24.560 17.550 ;
      RECT 19.550 19.550 24.970 19.960 ;
      RECT 19.550 19.960 19.960 24.560 ;
      RECT 19.550 24.560 24.560 24.970 ;
      RECT 19.550 26.970 24.970 27.380 ;
      RECT 19.550 27.380 19.960 31.980 ;
      RECT 19.550 31.980 24.560 32.390 ;
      RECT 19.550 34.390 24.970 34.800 ;
      RECT 19.550 34.800 19.960 39.400 ;
      RECT 19.550 39.400 24.560 39.810 ;
      RECT 19.550 41.810 24.970 42.220 ;
      RECT 19.550 42.220 19.960 46.820 ;
      RECT 19.550 46.820 24.560 47.230 ;
      RECT 20.760 -1.500 23.760 1.500 ;
      RECT 20.760 5.920 23.760 8.920 ;
      RECT 20.760 13.340 23.760 16.340 ;
      RECT 20.760 20.760 23.760 23.760 ;
      RECT 20.760 28.180 23.760 31.180 ;
      RECT 20.760 35.600 23.760 38.600 ;
      RECT 20.760 43.020 23.760 46.020 ;
      RECT 21.960 1.500 22.560 2.300 ;
      RECT 21.960 2.710 22.560 3.300 ;
      RECT 21.960 46.020 22.560 46.820 ;
      RECT 21.960 47.230 22.560 47.820 ;
      RECT 23.260 48.230 48.730 48.730 ;
      RECT 24.560 -2.300 24.970 2.710 ;
      RECT 24.560 5.120 24.970 10.130 ;
      RECT 24.560 12.540 24.970 17.550 ;
      RECT 24.560 19.960 24.970 24.970 ;
      RECT 24.560 27.380 24.970 32.390 ;
      RECT 24.560 34.800 24.970 39.810 ;
      RECT 24.560 42.220 24.970 47.230 ;
      RECT 25.560 -3.300 26.380 3.300 ;
      RECT 25.560 4.120 26.380 10.720 ;
      RECT 25.560 11.540 26.380 18.140 ;
      RECT 25.560 18.960 26.380 25.560 ;
      RECT 25.560 26.380 26.380 32.980 ;
      RECT 25.560 33.800 26.380 40.400 ;
      RECT 25.560 41.220 26.380 47.820 ;
      RECT 26.970 -2.710 32.390 -2.300 ;
      RECT 26.970 -2.300 27.380 2.300 ;
      RECT 26.970 2.300 31.980 2.710 ;
      RECT 26.970 4.710 32.390 5.120 ;
      RECT 26.970 5.120 27.380 9.720 ;
      RECT 26.970 9.720 31.980 10.130 ;
      RECT 26.970 12.130 32.390 12.540 ;
      RECT 26.970 12.540 27.380 17.140 ;
      RECT 26.970 17.140 31.980 17.550 ;
      RECT 26.970 19.550 32.390 19.960 ;
      RECT 26.970 19.960 27.380 24.560 ;
      RECT 26.970 24.560 31.980 24.970 ;
      RECT 26.970 26.970 32.390 27.380 ;
      RECT 26.970 27.380 27.380 31.980 ;
      RECT 26.970 31.980 31.980 32.390 ;
      RECT 26.970 34.390 32.390 34.800 ;
      RECT 26.970 34.800 27.380 39.400 ;
      RECT 26.970 39.400 31.980 39.810 ;
      RECT 26.970 41.810 32.390 42.220 ;
      RECT 26.970 42.220 27.380 46.820 ;
      RECT 26.970 46.820 31.980 47.230 ;
      RECT 28.180 -1.500 31.180 1.500 ;
      RECT 28.180 5.920 31.180 8.920 ;
      RECT 28.180 13.340 31.180 16.340 ;
      RECT 28.180 20.760 31.180 23.760 ;
      RECT 28.180 28.180 31.180 31.180 ;
      RECT 28.180 35.600 31.180 38.600 ;
      RECT 28.180 43.020 31.180 46.020 ;
      RECT 29.380 1.500 29.980 2.300 ;
      RECT 29.380 2.710 29.980 3.300 ;
      RECT 29.380 46.020 29.980 46.820 ;
      RECT 29.380 47.230 29.980 47.820 ;
      RECT 31.980 -2.300 32.390 2.710 ;
      RECT 31.980 5.120 32.390 10.130 ;
      RECT 31.980 12.540 32.390 17.550 ;
      RECT 31.980 19.960 32.390 24.970 ;
      RECT 31.980 27.380 32.390 32.390 ;
      RECT 31.980 34.800 32.390 39.810 ;
      RECT 31.980 42.220 32.390 47.230 ;
      RECT 32.980 -3.300 33.800 3.300 ;
      RECT 32.980 4.120 33.800 10.720 ;
      RECT 32.980 11.540 33.800 18.140 ;
      RECT 32.980 18.960 33.800 25.560 ;
      RECT 32.980 26.380 33.800 32.980 ;
      RECT 32.980 33.800 33.800 40.400 ;
      RECT 32.980 41.220 33.800 47.820 ;
      RECT 34.390 -2.710 39.810 -2.300 ;
      RECT 34.390 -2.300 34.800 2.300 ;
      RECT 34.390 2.300 39.400 2.710 ;
      RECT 34.390 4.710 39.810 5.120 ;
      RECT 34.390 5.120 34.800 9.720 ;
      RECT 34.390 9.720 39.400 10.130 ;
      RECT 34.390 12.130 39.810 12.540 ;
      RECT 34.390 12.540 34.800 17.140 ;
      RECT 34.390 17.140 39.400 17.550 ;
      RECT 34.390 19.550 39.810 19.960 ;
      RECT 34.390 19.960 34.800 24.560 ;
      RECT 34.390 24.560 39.400 24.970 ;
      RECT 34.390 26.970 39.810 27.380 ;
      RECT 34.390 27.380 34.800 31.980 ;
      RECT 34.390 31.980 39.400 32.390 ;
      RECT 34.390 34.390 39.810 34.800 ;
      RECT 34.390 34.800 34.800 39.400 ;
      RECT 34.390 39.400 39.400 39.810 ;
      RECT 34.390 41.810 39.810 42.220 ;
      RECT 34.390 42.220 34.800 46.820 ;
      RECT 34.390 46.820 39.400 47.230 ;
      RECT 35.600 -1.500 38.600 1.500 ;
      RECT 35.600 5.920 38.600 8.920 ;
      RECT 35.600 13.340 38.600 16.340 ;
      RECT 35.600 20.760 38.600 23.760 ;
      RECT 35.600 28.180 38.600 31.180 ;
      RECT 35.600 35.600 38.600 38.600 ;
      RECT 35.600 43.020 38.600 46.020 ;
      RECT 36.800 1.500 37.400 2.300 ;
      RECT 36.800 2.710 37.400 3.300 ;
      RECT 36.800 46.020 37.400 46.820 ;
      RECT 36.800 47.230 37.400 47.820 ;
      RECT 39.400 -2.300 39.810 2.710 ;
      RECT 39.400 5.120 39.810 10.130 ;
      RECT 39.400 12.540 39.810 17.550 ;
      RECT 39.400 19.960 39.810 24.970 ;
      RECT 39.400 27.380 39.810 32.390 ;
      RECT 39.400 34.800 39.810 39.810 ;
      RECT 39.400 42.220 39.810 47.230 ;
      RECT 40.400 -3.300 41.220 3.300 ;
      RECT 40.400 4.120 41.220 10.720 ;
      RECT 40.400 11.540 41.220 18.140 ;
      RECT 40.400 18.960 41.220 25.560 ;
      RECT 40.400 26.380 41.220 32.980 ;
      RECT 40.400 33.800 41.220 40.400 ;
      RECT 40.400 41.220 41.220 47.820 ;
      RECT 41.810 -2.710 47.230 -2.300 ;
      RECT 41.810 -2.300 42.220 2.300 ;
      RECT 41.810 2.300 46.820 2.710 ;
      RECT 41.810 4.710 47.230 5.120 ;
      RECT 41.810 5.120 42.220 9.720 ;
      RECT 41.810 9.720 46.820 10.130 ;
      RECT 41.810 12.130 47.230 12.540 ;
      RECT 41.810 12.540 42.220 17.140 ;
      RECT 41.810 17.140 46.820 17.550 ;
      RECT 41.810 19.550 47.230 19.960 ;
      RECT 41.810 19.960 42.220 24.560 ;
      RECT 41.810 24.560 46.820 24.970 ;
      RECT 41.810 26.970 47.230 27.380 ;
      RECT 41.810 27.380 42.220 31.980 ;
      RECT 41.810 31.980 46.820 32.390 ;
      RECT 41.810 34.390 47.230 34.800 ;
      RECT 41.810 34.800 42.220 39.400 ;
      RECT 41.810 39.400 46.820 39.810 ;
      RECT 41.810 41.810 47.230 42.220 ;
      RECT 41.810 42.220 42.220 46.820 ;
      RECT 41.810 46.820 46.820 47.230 ;
      RECT 43.020 -1.500 46.020 1.500 ;
      RECT 43.020 5.920 46.020 8.920 ;
      RECT 43.020 13.340 46.020 16.340 ;
      RECT 43.020 20.760 46.020 23.760 ;
      RECT 43.020 28.180 46.020 31.180 ;
      RECT 43.020 35.600 46.020 38.600 ;
      RECT 43.020 43.020 46.020 46.020 ;
      RECT 44.220 1.500 44.820 2.300 ;
      RECT 44.220 2.710 44.820 3.300 ;
      RECT 44.220 8.920 44.820 9.720 ;
      RECT 44.220 10.130 44.820 10.720 ;
      RECT 44.220 16.340 44.820 17.140 ;
      RECT 44.220 17.550 44.820 18.140 ;
      RECT 44.220 23.760 44.820 24.560 ;
      RECT 44.220 24.970 44.820 25.560 ;
      RECT 44.220 31.180 44.820 31.980 ;
      RECT 44.220 32.390 44.820 32.980 ;
      RECT 44.220 38.600 44.820 39.400 ;
      RECT 44.220 39.810 44.820 40.400 ;
      RECT 44.220 46.020 44.820 46.820 ;
      RECT 44.220 47.230 44.820 47.820 ;
      RECT 46.820 -2.300 47.230 2.710 ;
      RECT 46.820 5.120 47.230 10.130 ;
      RECT 46.820 12.540 47.230 17.550 ;
      RECT 46.820 19.960 47.230 24.970 ;
      RECT 46.820 27.380 47.230 32.390 ;
      RECT 46.820 34.800 47.230 39.810 ;
      RECT 46.820 42.220 47.230 47.230 ;
      RECT 47.820 -3.300 48.730 47.820 ;
    LAYER met2 ;
      RECT -8.810 21.200 23.560 21.520 ;
      RECT -8.110 9.765 38.400 10.085 ;
      RECT -8.110 17.185 38.400 17.505 ;
      RECT -8.110 24.605 38.400 24.925 ;
      RECT -8.110 32.025 38.400 32.345 ;
      RECT -8.110 39.445 38.400 39.765 ;
      RECT -6.810 6.360 38.400 6.680 ;
      RECT -6.810 13.780 38.400 14.100 ;
      RECT -6.810 22.100 38.400 22.420 ;
      RECT -6.810 28.620 38.400 28.940 ;
      RECT -6.810 36.040 38.400 36.360 ;
      RECT -5.510 14.680 30.980 15.000 ;
      RECT -5.510 23.000 30.980 23.320 ;
      RECT -5.510 29.520 30.980 29.840 ;
    LAYER met3 ;
      RECT -8.110 9.760 -7.510 39.170 ;
      RECT -6.810 6.355 -6.210 35.765 ;
      RECT -5.510 14.675 -4.910 29.245 ;
  END
END pnp_bandgap

END LIBRARY
