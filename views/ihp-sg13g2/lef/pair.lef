VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair
  CLASS BLOCK ;
  FOREIGN pair ;
  ORIGIN 8.055 3.020 ;
  SIZE 19.090 BY 20.320 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -2.855 8.780 -2.255 9.380 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -4.155 8.370 -3.555 8.970 ;
    END
  END DB
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -5.455 7.960 -4.855 8.560 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -6.755 7.550 -6.155 8.150 ;
    END
  END INN
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -8.055 7.140 -7.455 7.740 ;
    END
  END S
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.725 16.770 5.725 17.270 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -1.555 -2.990 11.005 -2.490 ;
      RECT -1.555 -2.490 -1.055 16.770 ;
      RECT -1.555 16.770 3.725 17.270 ;
      RECT -0.820 -2.080 -0.610 1.920 ;
      RECT -0.820 2.680 -0.610 6.680 ;
      RECT -0.820 7.440 -0.610 11.440 ;
      RECT -0.820 12.200 -0.610 16.200 ;
      RECT -0.105 -2.080 0.105 2.270 ;
      RECT -0.105 2.680 0.105 7.030 ;
      RECT -0.105 7.440 0.105 11.790 ;
      RECT -0.105 12.200 0.105 16.550 ;
      RECT 0.610 -2.080 0.820 1.920 ;
      RECT 0.610 2.680 0.820 6.680 ;
      RECT 0.610 7.440 0.820 11.440 ;
      RECT 0.610 12.200 0.820 16.200 ;
      RECT 1.070 -2.080 1.280 1.920 ;
      RECT 1.070 2.680 1.280 6.680 ;
      RECT 1.070 7.440 1.280 11.440 ;
      RECT 1.070 12.200 1.280 16.200 ;
      RECT 1.785 -2.080 1.995 2.270 ;
      RECT 1.785 2.680 1.995 7.030 ;
      RECT 1.785 7.440 1.995 11.790 ;
      RECT 1.785 12.200 1.995 16.550 ;
      RECT 2.500 -2.080 2.710 1.920 ;
      RECT 2.500 2.680 2.710 6.680 ;
      RECT 2.500 7.440 2.710 11.440 ;
      RECT 2.500 12.200 2.710 16.200 ;
      RECT 2.960 -2.080 3.170 1.920 ;
      RECT 2.960 2.680 3.170 6.680 ;
      RECT 2.960 7.440 3.170 11.440 ;
      RECT 2.960 12.200 3.170 16.200 ;
      RECT 3.675 -2.080 3.885 2.270 ;
      RECT 3.675 2.680 3.885 7.030 ;
      RECT 3.675 7.440 3.885 11.790 ;
      RECT 3.675 12.200 3.885 16.550 ;
      RECT 4.390 -2.080 4.600 1.920 ;
      RECT 4.390 2.680 4.600 6.680 ;
      RECT 4.390 7.440 4.600 11.440 ;
      RECT 4.390 12.200 4.600 16.200 ;
      RECT 4.850 -2.080 5.060 1.920 ;
      RECT 4.850 2.680 5.060 6.680 ;
      RECT 4.850 7.440 5.060 11.440 ;
      RECT 4.850 12.200 5.060 16.200 ;
      RECT 5.565 -2.080 5.775 2.270 ;
      RECT 5.565 2.680 5.775 7.030 ;
      RECT 5.565 7.440 5.775 11.790 ;
      RECT 5.565 12.200 5.775 16.550 ;
      RECT 5.725 16.770 11.005 17.270 ;
      RECT 6.280 -2.080 6.490 1.920 ;
      RECT 6.280 2.680 6.490 6.680 ;
      RECT 6.280 7.440 6.490 11.440 ;
      RECT 6.280 12.200 6.490 16.200 ;
      RECT 6.740 -2.080 6.950 1.920 ;
      RECT 6.740 2.680 6.950 6.680 ;
      RECT 6.740 7.440 6.950 11.440 ;
      RECT 6.740 12.200 6.950 16.200 ;
      RECT 7.455 -2.080 7.665 2.270 ;
      RECT 7.455 2.680 7.665 7.030 ;
      RECT 7.455 7.440 7.665 11.790 ;
      RECT 7.455 12.200 7.665 16.550 ;
      RECT 8.170 -2.080 8.380 1.920 ;
      RECT 8.170 2.680 8.380 6.680 ;
      RECT 8.170 7.440 8.380 11.440 ;
      RECT 8.170 12.200 8.380 16.200 ;
      RECT 8.630 -2.080 8.840 1.920 ;
      RECT 8.630 2.680 8.840 6.680 ;
      RECT 8.630 7.440 8.840 11.440 ;
      RECT 8.630 12.200 8.840 16.200 ;
      RECT 9.345 -2.080 9.555 2.270 ;
      RECT 9.345 2.680 9.555 7.030 ;
      RECT 9.345 7.440 9.555 11.790 ;
      RECT 9.345 12.200 9.555 16.550 ;
      RECT 10.060 -2.080 10.270 1.920 ;
      RECT 10.060 2.680 10.270 6.680 ;
      RECT 10.060 7.440 10.270 11.440 ;
      RECT 10.060 12.200 10.270 16.200 ;
      RECT 10.505 -2.490 11.005 16.770 ;
    LAYER Metal2 ;
      RECT -8.055 2.735 6.990 2.935 ;
      RECT -8.055 7.495 6.990 7.695 ;
      RECT -6.755 3.145 7.705 3.345 ;
      RECT -6.755 7.905 5.815 8.105 ;
      RECT -5.455 3.555 5.815 3.755 ;
      RECT -5.455 8.315 7.705 8.515 ;
      RECT -4.155 3.965 8.420 4.165 ;
      RECT -4.155 8.725 6.530 8.925 ;
      RECT -2.855 4.375 6.530 4.575 ;
      RECT -2.855 9.135 8.420 9.335 ;
      RECT -1.555 -2.025 10.310 -1.825 ;
      RECT -1.555 4.785 10.310 4.985 ;
      RECT -1.555 9.545 10.310 9.745 ;
      RECT -1.555 12.255 10.310 12.455 ;
    LAYER Metal3 ;
      RECT -8.055 2.690 -7.455 7.140 ;
      RECT -6.755 3.100 -6.155 7.550 ;
      RECT -5.455 3.510 -4.855 7.960 ;
      RECT -4.155 3.920 -3.555 8.370 ;
      RECT -2.855 4.330 -2.255 8.780 ;
  END
END pair

END LIBRARY
