VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_w8l8
  CLASS BLOCK ;
  FOREIGN mirror_w8l8 ;
  ORIGIN 8.990 5.190 ;
  SIZE 77.600 BY 36.660 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -6.390 14.045 -5.790 14.645 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -7.690 13.625 -7.090 14.225 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -8.990 13.205 -8.390 13.805 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 30.640 30.730 32.640 31.230 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT -5.090 -4.950 67.870 -4.450 ;
      RECT -5.090 -4.450 -4.590 31.230 ;
      RECT -4.590 30.730 30.640 31.230 ;
      RECT -4.320 -4.080 -4.110 3.920 ;
      RECT -4.320 4.680 -4.110 12.680 ;
      RECT -4.320 13.440 -4.110 21.440 ;
      RECT -4.320 22.200 -4.110 30.200 ;
      RECT -0.105 -4.080 0.105 4.270 ;
      RECT -0.105 4.680 0.105 13.030 ;
      RECT -0.105 13.440 0.105 21.790 ;
      RECT -0.105 22.200 0.105 30.550 ;
      RECT 4.110 -4.080 4.320 3.920 ;
      RECT 4.110 4.680 4.320 12.680 ;
      RECT 4.110 13.440 4.320 21.440 ;
      RECT 4.110 22.200 4.320 30.200 ;
      RECT 4.720 -4.080 4.930 3.920 ;
      RECT 4.720 4.680 4.930 12.680 ;
      RECT 4.720 13.440 4.930 21.440 ;
      RECT 4.720 22.200 4.930 30.200 ;
      RECT 8.935 -4.080 9.145 4.270 ;
      RECT 8.935 4.680 9.145 13.030 ;
      RECT 8.935 13.440 9.145 21.790 ;
      RECT 8.935 22.200 9.145 30.550 ;
      RECT 13.150 -4.080 13.360 3.920 ;
      RECT 13.150 4.680 13.360 12.680 ;
      RECT 13.150 13.440 13.360 21.440 ;
      RECT 13.150 22.200 13.360 30.200 ;
      RECT 13.760 -4.080 13.970 3.920 ;
      RECT 13.760 4.680 13.970 12.680 ;
      RECT 13.760 13.440 13.970 21.440 ;
      RECT 13.760 22.200 13.970 30.200 ;
      RECT 17.975 -4.080 18.185 4.270 ;
      RECT 17.975 4.680 18.185 13.030 ;
      RECT 17.975 13.440 18.185 21.790 ;
      RECT 17.975 22.200 18.185 30.550 ;
      RECT 22.190 -4.080 22.400 3.920 ;
      RECT 22.190 4.680 22.400 12.680 ;
      RECT 22.190 13.440 22.400 21.440 ;
      RECT 22.190 22.200 22.400 30.200 ;
      RECT 22.800 -4.080 23.010 3.920 ;
      RECT 22.800 4.680 23.010 12.680 ;
      RECT 22.800 13.440 23.010 21.440 ;
      RECT 22.800 22.200 23.010 30.200 ;
      RECT 27.015 -4.080 27.225 4.270 ;
      RECT 27.015 4.680 27.225 13.030 ;
      RECT 27.015 13.440 27.225 21.790 ;
      RECT 27.015 22.200 27.225 30.550 ;
      RECT 31.230 -4.080 31.440 3.920 ;
      RECT 31.230 4.680 31.440 12.680 ;
      RECT 31.230 13.440 31.440 21.440 ;
      RECT 31.230 22.200 31.440 30.200 ;
      RECT 31.840 -4.080 32.050 3.920 ;
      RECT 31.840 4.680 32.050 12.680 ;
      RECT 31.840 13.440 32.050 21.440 ;
      RECT 31.840 22.200 32.050 30.200 ;
      RECT 32.640 30.730 68.370 31.230 ;
      RECT 36.055 -4.080 36.265 4.270 ;
      RECT 36.055 4.680 36.265 13.030 ;
      RECT 36.055 13.440 36.265 21.790 ;
      RECT 36.055 22.200 36.265 30.550 ;
      RECT 40.270 -4.080 40.480 3.920 ;
      RECT 40.270 4.680 40.480 12.680 ;
      RECT 40.270 13.440 40.480 21.440 ;
      RECT 40.270 22.200 40.480 30.200 ;
      RECT 40.880 -4.080 41.090 3.920 ;
      RECT 40.880 4.680 41.090 12.680 ;
      RECT 40.880 13.440 41.090 21.440 ;
      RECT 40.880 22.200 41.090 30.200 ;
      RECT 45.095 -4.080 45.305 4.270 ;
      RECT 45.095 4.680 45.305 13.030 ;
      RECT 45.095 13.440 45.305 21.790 ;
      RECT 45.095 22.200 45.305 30.550 ;
      RECT 49.310 -4.080 49.520 3.920 ;
      RECT 49.310 4.680 49.520 12.680 ;
      RECT 49.310 13.440 49.520 21.440 ;
      RECT 49.310 22.200 49.520 30.200 ;
      RECT 49.920 -4.080 50.130 3.920 ;
      RECT 49.920 4.680 50.130 12.680 ;
      RECT 49.920 13.440 50.130 21.440 ;
      RECT 49.920 22.200 50.130 30.200 ;
      RECT 54.135 -4.080 54.345 4.270 ;
      RECT 54.135 4.680 54.345 13.030 ;
      RECT 54.135 13.440 54.345 21.790 ;
      RECT 54.135 22.200 54.345 30.550 ;
      RECT 58.350 -4.080 58.560 3.920 ;
      RECT 58.350 4.680 58.560 12.680 ;
      RECT 58.350 13.440 58.560 21.440 ;
      RECT 58.350 22.200 58.560 30.200 ;
      RECT 58.960 -4.080 59.170 3.920 ;
      RECT 58.960 4.680 59.170 12.680 ;
      RECT 58.960 13.440 59.170 21.440 ;
      RECT 58.960 22.200 59.170 30.200 ;
      RECT 63.175 -4.080 63.385 4.270 ;
      RECT 63.175 4.680 63.385 13.030 ;
      RECT 63.175 13.440 63.385 21.790 ;
      RECT 63.175 22.200 63.385 30.550 ;
      RECT 67.390 -4.080 67.600 3.920 ;
      RECT 67.390 4.680 67.600 12.680 ;
      RECT 67.390 13.440 67.600 21.440 ;
      RECT 67.390 22.200 67.600 30.200 ;
      RECT 67.870 -4.950 68.370 30.730 ;
    LAYER Metal2 ;
      RECT -8.990 4.800 54.385 5.000 ;
      RECT -8.990 13.560 54.385 13.760 ;
      RECT -7.690 5.220 49.560 5.420 ;
      RECT -7.690 13.980 58.600 14.180 ;
      RECT -6.390 5.640 58.600 5.840 ;
      RECT -6.390 14.400 40.520 14.600 ;
      RECT -5.090 -3.960 67.640 -3.760 ;
      RECT -5.090 6.060 67.640 6.260 ;
      RECT -5.090 14.820 67.640 15.020 ;
      RECT -5.090 22.320 67.640 22.520 ;
    LAYER Metal3 ;
      RECT -8.990 4.755 -8.390 13.205 ;
      RECT -7.690 5.175 -7.090 13.625 ;
      RECT -6.390 5.595 -5.790 14.045 ;
  END
END mirror_w8l8

END LIBRARY
