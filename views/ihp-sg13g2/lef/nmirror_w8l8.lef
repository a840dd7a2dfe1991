VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nmirror_w8l8
  CLASS BLOCK ;
  FOREIGN nmirror_w8l8 ;
  ORIGIN 8.955 5.020 ;
  SIZE 58.490 BY 54.560 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -6.355 32.285 -5.755 32.885 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -7.655 31.865 -7.055 32.465 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -8.955 31.445 -8.355 32.045 ;
    END
  END G
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.225 49.010 23.225 49.510 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -5.055 -4.990 49.505 -4.490 ;
      RECT -5.055 -4.490 -4.555 22.010 ;
      RECT -5.055 22.010 49.005 22.510 ;
      RECT -5.055 22.510 -4.555 49.010 ;
      RECT -5.055 49.010 21.225 49.510 ;
      RECT -4.320 -4.080 -4.110 3.920 ;
      RECT -4.320 4.680 -4.110 12.680 ;
      RECT -4.320 13.440 -4.110 21.440 ;
      RECT -4.320 22.920 -4.110 30.920 ;
      RECT -4.320 31.680 -4.110 39.680 ;
      RECT -4.320 40.440 -4.110 48.440 ;
      RECT -0.105 -4.080 0.105 4.270 ;
      RECT -0.105 4.680 0.105 13.030 ;
      RECT -0.105 13.440 0.105 21.790 ;
      RECT -0.105 22.920 0.105 31.270 ;
      RECT -0.105 31.680 0.105 40.030 ;
      RECT -0.105 40.440 0.105 48.790 ;
      RECT 4.110 -4.080 4.320 3.920 ;
      RECT 4.110 4.680 4.320 12.680 ;
      RECT 4.110 13.440 4.320 21.440 ;
      RECT 4.110 22.920 4.320 30.920 ;
      RECT 4.110 31.680 4.320 39.680 ;
      RECT 4.110 40.440 4.320 48.440 ;
      RECT 4.570 -4.080 4.780 3.920 ;
      RECT 4.570 4.680 4.780 12.680 ;
      RECT 4.570 13.440 4.780 21.440 ;
      RECT 4.570 22.920 4.780 30.920 ;
      RECT 4.570 31.680 4.780 39.680 ;
      RECT 4.570 40.440 4.780 48.440 ;
      RECT 8.785 -4.080 8.995 4.270 ;
      RECT 8.785 4.680 8.995 13.030 ;
      RECT 8.785 13.440 8.995 21.790 ;
      RECT 8.785 22.920 8.995 31.270 ;
      RECT 8.785 31.680 8.995 40.030 ;
      RECT 8.785 40.440 8.995 48.790 ;
      RECT 13.000 -4.080 13.210 3.920 ;
      RECT 13.000 4.680 13.210 12.680 ;
      RECT 13.000 13.440 13.210 21.440 ;
      RECT 13.000 22.920 13.210 30.920 ;
      RECT 13.000 31.680 13.210 39.680 ;
      RECT 13.000 40.440 13.210 48.440 ;
      RECT 13.460 -4.080 13.670 3.920 ;
      RECT 13.460 4.680 13.670 12.680 ;
      RECT 13.460 13.440 13.670 21.440 ;
      RECT 13.460 22.920 13.670 30.920 ;
      RECT 13.460 31.680 13.670 39.680 ;
      RECT 13.460 40.440 13.670 48.440 ;
      RECT 17.675 -4.080 17.885 4.270 ;
      RECT 17.675 4.680 17.885 13.030 ;
      RECT 17.675 13.440 17.885 21.790 ;
      RECT 17.675 22.920 17.885 31.270 ;
      RECT 17.675 31.680 17.885 40.030 ;
      RECT 17.675 40.440 17.885 48.790 ;
      RECT 21.890 -4.080 22.100 3.920 ;
      RECT 21.890 4.680 22.100 12.680 ;
      RECT 21.890 13.440 22.100 21.440 ;
      RECT 21.890 22.920 22.100 30.920 ;
      RECT 21.890 31.680 22.100 39.680 ;
      RECT 21.890 40.440 22.100 48.440 ;
      RECT 22.350 -4.080 22.560 3.920 ;
      RECT 22.350 4.680 22.560 12.680 ;
      RECT 22.350 13.440 22.560 21.440 ;
      RECT 22.350 22.920 22.560 30.920 ;
      RECT 22.350 31.680 22.560 39.680 ;
      RECT 22.350 40.440 22.560 48.440 ;
      RECT 23.225 49.010 49.505 49.510 ;
      RECT 26.565 -4.080 26.775 4.270 ;
      RECT 26.565 4.680 26.775 13.030 ;
      RECT 26.565 13.440 26.775 21.790 ;
      RECT 26.565 22.920 26.775 31.270 ;
      RECT 26.565 31.680 26.775 40.030 ;
      RECT 26.565 40.440 26.775 48.790 ;
      RECT 30.780 -4.080 30.990 3.920 ;
      RECT 30.780 4.680 30.990 12.680 ;
      RECT 30.780 13.440 30.990 21.440 ;
      RECT 30.780 22.920 30.990 30.920 ;
      RECT 30.780 31.680 30.990 39.680 ;
      RECT 30.780 40.440 30.990 48.440 ;
      RECT 31.240 -4.080 31.450 3.920 ;
      RECT 31.240 4.680 31.450 12.680 ;
      RECT 31.240 13.440 31.450 21.440 ;
      RECT 31.240 22.920 31.450 30.920 ;
      RECT 31.240 31.680 31.450 39.680 ;
      RECT 31.240 40.440 31.450 48.440 ;
      RECT 35.455 -4.080 35.665 4.270 ;
      RECT 35.455 4.680 35.665 13.030 ;
      RECT 35.455 13.440 35.665 21.790 ;
      RECT 35.455 22.920 35.665 31.270 ;
      RECT 35.455 31.680 35.665 40.030 ;
      RECT 35.455 40.440 35.665 48.790 ;
      RECT 39.670 -4.080 39.880 3.920 ;
      RECT 39.670 4.680 39.880 12.680 ;
      RECT 39.670 13.440 39.880 21.440 ;
      RECT 39.670 22.920 39.880 30.920 ;
      RECT 39.670 31.680 39.880 39.680 ;
      RECT 39.670 40.440 39.880 48.440 ;
      RECT 40.130 -4.080 40.340 3.920 ;
      RECT 40.130 4.680 40.340 12.680 ;
      RECT 40.130 13.440 40.340 21.440 ;
      RECT 40.130 22.920 40.340 30.920 ;
      RECT 40.130 31.680 40.340 39.680 ;
      RECT 40.130 40.440 40.340 48.440 ;
      RECT 44.345 -4.080 44.555 4.270 ;
      RECT 44.345 4.680 44.555 13.030 ;
      RECT 44.345 13.440 44.555 21.790 ;
      RECT 44.345 22.920 44.555 31.270 ;
      RECT 44.345 31.680 44.555 40.030 ;
      RECT 44.345 40.440 44.555 48.790 ;
      RECT 48.560 -4.080 48.770 3.920 ;
      RECT 48.560 4.680 48.770 12.680 ;
      RECT 48.560 13.440 48.770 21.440 ;
      RECT 48.560 22.920 48.770 30.920 ;
      RECT 48.560 31.680 48.770 39.680 ;
      RECT 48.560 40.440 48.770 48.440 ;
      RECT 49.005 -4.490 49.505 49.010 ;
    LAYER Metal2 ;
      RECT -8.955 4.800 35.705 5.000 ;
      RECT -8.955 13.560 35.705 13.760 ;
      RECT -8.955 23.040 35.705 23.240 ;
      RECT -8.955 31.800 35.705 32.000 ;
      RECT -7.655 5.220 31.030 5.420 ;
      RECT -7.655 13.980 39.920 14.180 ;
      RECT -7.655 23.460 39.920 23.660 ;
      RECT -7.655 32.220 31.030 32.420 ;
      RECT -6.355 5.640 39.920 5.840 ;
      RECT -6.355 14.400 31.030 14.600 ;
      RECT -6.355 23.880 31.030 24.080 ;
      RECT -6.355 32.640 39.920 32.840 ;
      RECT -5.055 -3.960 48.810 -3.760 ;
      RECT -5.055 6.060 48.810 6.260 ;
      RECT -5.055 14.820 48.810 15.020 ;
      RECT -5.055 24.300 48.810 24.500 ;
      RECT -5.055 33.060 48.810 33.260 ;
      RECT -5.055 40.560 48.810 40.760 ;
    LAYER Metal3 ;
      RECT -8.955 4.755 -8.355 31.445 ;
      RECT -7.655 5.175 -7.055 31.865 ;
      RECT -6.355 5.595 -5.755 32.285 ;
  END
END nmirror_w8l8

END LIBRARY
