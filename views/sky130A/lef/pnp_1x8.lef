VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pnp_1x8
  CLASS BLOCK ;
  FOREIGN pnp_1x8 ;
  ORIGIN 8.110 4.335 ;
  SIZE 42.125 BY 38.350 ;
  PIN E1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -8.110 13.780 -7.510 14.100 ;
    END
  END E1
  PIN E8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -5.510 20.925 -4.910 21.525 ;
    END
  END E8
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -6.810 24.330 -6.210 24.930 ;
    END
  END B
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 13.840 33.390 15.840 33.890 ;
    END
  END C
  OBS
    LAYER li1 ;
      RECT -4.210 -4.210 33.890 -3.300 ;
      RECT -4.210 -3.300 -3.300 3.300 ;
      RECT -4.210 3.300 32.980 4.120 ;
      RECT -4.210 4.120 -3.300 10.720 ;
      RECT -4.210 10.720 32.980 11.540 ;
      RECT -4.210 11.540 -3.300 18.140 ;
      RECT -4.210 18.140 32.980 18.960 ;
      RECT -4.210 18.960 -3.300 25.560 ;
      RECT -4.210 25.560 32.980 26.380 ;
      RECT -4.210 26.380 -3.300 32.980 ;
      RECT -4.210 32.980 32.980 33.890 ;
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
      RECT -1.700 -1.700 1.700 1.700 ;
      RECT -1.700 5.720 1.700 9.120 ;
      RECT -1.700 13.140 1.700 16.540 ;
      RECT -1.700 20.560 1.700 23.960 ;
      RECT -1.700 27.980 1.700 31.380 ;
      RECT 2.300 -2.300 2.710 2.710 ;
      RECT 2.300 5.120 2.710 10.130 ;
      RECT 2.300 12.540 2.710 17.550 ;
      RECT 2.300 19.960 2.710 24.970 ;
      RECT 2.300 27.380 2.710 32.390 ;
      RECT 3.300 -3.300 4.120 3.300 ;
      RECT 3.300 4.120 4.120 10.720 ;
      RECT 3.300 11.540 4.120 18.140 ;
      RECT 3.300 18.960 4.120 25.560 ;
      RECT 3.300 26.380 4.120 32.980 ;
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
      RECT 5.720 -1.700 9.120 1.700 ;
      RECT 5.720 5.720 9.120 9.120 ;
      RECT 5.720 13.140 9.120 16.540 ;
      RECT 5.720 20.560 9.120 23.960 ;
      RECT 5.720 27.980 9.120 31.380 ;
      RECT 9.720 -2.300 10.130 2.710 ;
      RECT 9.720 5.120 10.130 10.130 ;
      RECT 9.720 12.540 10.130 17.550 ;
      RECT 9.720 19.960 10.130 24.970 ;
      RECT 9.720 27.380 10.130 32.390 ;
      RECT 10.720 -3.300 11.540 3.300 ;
      RECT 10.720 4.120 11.540 10.720 ;
      RECT 10.720 11.540 11.540 18.140 ;
      RECT 10.720 18.960 11.540 25.560 ;
      RECT 10.720 26.380 11.540 32.980 ;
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
      RECT 13.140 -1.700 16.540 1.700 ;
      RECT 13.140 5.720 16.540 9.120 ;
      RECT 13.140 13.140 16.540 16.540 ;
      RECT 13.140 20.560 16.540 23.960 ;
      RECT 13.140 27.980 16.540 31.380 ;
      RECT 17.140 -2.300 17.550 2.710 ;
      RECT 17.140 5.120 17.550 10.130 ;
      RECT 17.140 12.540 17.550 17.550 ;
      RECT 17.140 19.960 17.550 24.970 ;
      RECT 17.140 27.380 17.550 32.390 ;
      RECT 18.140 -3.300 18.960 3.300 ;
      RECT 18.140 4.120 18.960 10.720 ;
      RECT 18.140 11.540 18.960 18.140 ;
      RECT 18.140 18.960 18.960 25.560 ;
      RECT 18.140 26.380 18.960 32.980 ;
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
      RECT 20.560 -1.700 23.960 1.700 ;
      RECT 20.560 5.720 23.960 9.120 ;
      RECT 20.560 13.140 23.960 16.540 ;
      RECT 20.560 20.560 23.960 23.960 ;
      RECT 20.560 27.980 23.960 31.380 ;
      RECT 24.560 -2.300 24.970 2.710 ;
      RECT 24.560 5.120 24.970 10.130 ;
      RECT 24.560 12.540 24.970 17.550 ;
      RECT 24.560 19.960 24.970 24.970 ;
      RECT 24.560 27.380 24.970 32.390 ;
      RECT 25.560 -3.300 26.380 3.300 ;
      RECT 25.560 4.120 26.380 10.720 ;
      RECT 25.560 11.540 26.380 18.140 ;
      RECT 25.560 18.960 26.380 25.560 ;
      RECT 25.560 26.380 26.380 32.980 ;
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
      RECT 27.980 -1.700 31.380 1.700 ;
      RECT 27.980 5.720 31.380 9.120 ;
      RECT 27.980 13.140 31.380 16.540 ;
      RECT 27.980 20.560 31.380 23.960 ;
      RECT 27.980 27.980 31.380 31.380 ;
      RECT 31.980 -2.300 32.390 2.710 ;
      RECT 31.980 5.120 32.390 10.130 ;
      RECT 31.980 12.540 32.390 17.550 ;
      RECT 31.980 19.960 32.390 24.970 ;
      RECT 31.980 27.380 32.390 32.390 ;
      RECT 32.980 -3.300 33.890 33.890 ;
    LAYER met1 ;
      RECT -4.210 -4.210 33.890 -3.300 ;
      RECT -4.210 -3.300 -3.300 3.300 ;
      RECT -4.210 3.300 32.980 4.120 ;
      RECT -4.210 4.120 -3.300 10.720 ;
      RECT -4.210 10.720 32.980 11.540 ;
      RECT -4.210 11.540 -3.300 18.140 ;
      RECT -4.210 18.140 32.980 18.960 ;
      RECT -4.210 18.960 -3.300 25.560 ;
      RECT -4.210 25.560 32.980 26.380 ;
      RECT -4.210 26.380 -3.300 32.980 ;
      RECT -4.210 32.980 33.890 33.390 ;
      RECT -4.210 33.390 13.840 33.890 ;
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
      RECT -1.500 -1.500 1.500 1.500 ;
      RECT -1.500 5.920 1.500 8.920 ;
      RECT -1.500 13.340 1.500 16.340 ;
      RECT -1.500 20.760 1.500 23.760 ;
      RECT -1.500 28.180 1.500 31.180 ;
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
      RECT 2.300 -2.300 2.710 2.710 ;
      RECT 2.300 5.120 2.710 10.130 ;
      RECT 2.300 12.540 2.710 17.550 ;
      RECT 2.300 19.960 2.710 24.970 ;
      RECT 2.300 27.380 2.710 32.390 ;
      RECT 3.300 -3.300 4.120 3.300 ;
      RECT 3.300 4.120 4.120 10.720 ;
      RECT 3.300 11.540 4.120 18.140 ;
      RECT 3.300 18.960 4.120 25.560 ;
      RECT 3.300 26.380 4.120 32.980 ;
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
      RECT 5.920 -1.500 8.920 1.500 ;
      RECT 5.920 5.920 8.920 8.920 ;
      RECT 5.920 13.340 8.920 16.340 ;
      RECT 5.920 20.760 8.920 23.760 ;
      RECT 5.920 28.180 8.920 31.180 ;
      RECT 7.120 1.500 7.720 2.300 ;
      RECT 7.120 2.710 7.720 3.300 ;
      RECT 7.120 31.180 7.720 31.980 ;
      RECT 7.120 32.390 7.720 32.980 ;
      RECT 9.720 -2.300 10.130 2.710 ;
      RECT 9.720 5.120 10.130 10.130 ;
      RECT 9.720 12.540 10.130 17.550 ;
      RECT 9.720 19.960 10.130 24.970 ;
      RECT 9.720 27.380 10.130 32.390 ;
      RECT 10.720 -3.300 11.540 3.300 ;
      RECT 10.720 4.120 11.540 10.720 ;
      RECT 10.720 11.540 11.540 18.140 ;
      RECT 10.720 18.960 11.540 25.560 ;
      RECT 10.720 26.380 11.540 32.980 ;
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
      RECT 13.340 -1.500 16.340 1.500 ;
      RECT 13.340 5.920 16.340 8.920 ;
      RECT 13.340 13.340 16.340 16.340 ;
      RECT 13.340 20.760 16.340 23.760 ;
      RECT 13.340 28.180 16.340 31.180 ;
      RECT 14.540 1.500 15.140 2.300 ;
      RECT 14.540 2.710 15.140 3.300 ;
      RECT 14.540 31.180 15.140 31.980 ;
      RECT 14.540 32.390 15.140 32.980 ;
      RECT 15.840 33.390 33.890 33.890 ;
      RECT 17.140 -2.300 17.550 2.710 ;
      RECT 17.140 5.120 17.550 10.130 ;
      RECT 17.140 12.540 17.550 17.550 ;
      RECT 17.140 19.960 17.550 24.970 ;
      RECT 17.140 27.380 17.550 32.390 ;
      RECT 18.140 -3.300 18.960 3.300 ;
      RECT 18.140 4.120 18.960 10.720 ;
      RECT 18.140 11.540 18.960 18.140 ;
      RECT 18.140 18.960 18.960 25.560 ;
      RECT 18.140 26.380 18.960 32.980 ;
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
      RECT 20.760 -1.500 23.760 1.500 ;
      RECT 20.760 5.920 23.760 8.920 ;
      RECT 20.760 13.340 23.760 16.340 ;
      RECT 20.760 20.760 23.760 23.760 ;
      RECT 20.760 28.180 23.760 31.180 ;
      RECT 21.960 1.500 22.560 2.300 ;
      RECT 21.960 2.710 22.560 3.300 ;
      RECT 21.960 31.180 22.560 31.980 ;
      RECT 21.960 32.390 22.560 32.980 ;
      RECT 24.560 -2.300 24.970 2.710 ;
      RECT 24.560 5.120 24.970 10.130 ;
      RECT 24.560 12.540 24.970 17.550 ;
      RECT 24.560 19.960 24.970 24.970 ;
      RECT 24.560 27.380 24.970 32.390 ;
      RECT 25.560 -3.300 26.380 3.300 ;
      RECT 25.560 4.120 26.380 10.720 ;
      RECT 25.560 11.540 26.380 18.140 ;
      RECT 25.560 18.960 26.380 25.560 ;
      RECT 25.560 26.380 26.380 32.980 ;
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
      RECT 28.180 -1.500 31.180 1.500 ;
      RECT 28.180 5.920 31.180 8.920 ;
      RECT 28.180 13.340 31.180 16.340 ;
      RECT 28.180 20.760 31.180 23.760 ;
      RECT 28.180 28.180 31.180 31.180 ;
      RECT 29.380 1.500 29.980 2.300 ;
      RECT 29.380 2.710 29.980 3.300 ;
      RECT 29.380 8.920 29.980 9.720 ;
      RECT 29.380 10.130 29.980 10.720 ;
      RECT 29.380 16.340 29.980 17.140 ;
      RECT 29.380 17.550 29.980 18.140 ;
      RECT 29.380 23.760 29.980 24.560 ;
      RECT 29.380 24.970 29.980 25.560 ;
      RECT 29.380 31.180 29.980 31.980 ;
      RECT 29.380 32.390 29.980 32.980 ;
      RECT 31.980 -2.300 32.390 2.710 ;
      RECT 31.980 5.120 32.390 10.130 ;
      RECT 31.980 12.540 32.390 17.550 ;
      RECT 31.980 19.960 32.390 24.970 ;
      RECT 31.980 27.380 32.390 32.390 ;
      RECT 32.980 -3.300 33.890 32.980 ;
    LAYER met2 ;
      RECT -7.510 13.780 16.140 14.100 ;
      RECT -6.810 9.765 23.560 10.085 ;
      RECT -6.810 17.185 23.560 17.505 ;
      RECT -6.810 24.605 23.560 24.925 ;
      RECT -5.510 6.360 23.560 6.680 ;
      RECT -5.510 14.680 23.560 15.000 ;
      RECT -5.510 21.200 23.560 21.520 ;
    LAYER met3 ;
      RECT -6.810 9.760 -6.210 24.330 ;
      RECT -5.510 6.355 -4.910 20.925 ;
  END
END pnp_1x8

END LIBRARY
