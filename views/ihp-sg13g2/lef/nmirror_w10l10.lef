VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nmirror_w10l10
  CLASS BLOCK ;
  FOREIGN nmirror_w10l10 ;
  ORIGIN 9.955 6.020 ;
  SIZE 70.490 BY 45.040 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -7.355 17.715 -6.755 18.315 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -8.655 17.295 -8.055 17.895 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -9.955 16.875 -9.355 17.475 ;
    END
  END G
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 26.225 38.490 28.225 38.990 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -6.055 -5.990 60.505 -5.490 ;
      RECT -6.055 -5.490 -5.555 16.250 ;
      RECT -6.055 16.250 60.005 16.750 ;
      RECT -6.055 16.750 -5.555 38.990 ;
      RECT -5.555 38.490 26.225 38.990 ;
      RECT -5.320 -5.080 -5.110 4.920 ;
      RECT -5.320 5.680 -5.110 15.680 ;
      RECT -5.320 17.160 -5.110 27.160 ;
      RECT -5.320 27.920 -5.110 37.920 ;
      RECT -0.105 -5.080 0.105 5.270 ;
      RECT -0.105 5.680 0.105 16.030 ;
      RECT -0.105 17.160 0.105 27.510 ;
      RECT -0.105 27.920 0.105 38.270 ;
      RECT 5.110 -5.080 5.320 4.920 ;
      RECT 5.110 5.680 5.320 15.680 ;
      RECT 5.110 17.160 5.320 27.160 ;
      RECT 5.110 27.920 5.320 37.920 ;
      RECT 5.570 -5.080 5.780 4.920 ;
      RECT 5.570 5.680 5.780 15.680 ;
      RECT 5.570 17.160 5.780 27.160 ;
      RECT 5.570 27.920 5.780 37.920 ;
      RECT 10.785 -5.080 10.995 5.270 ;
      RECT 10.785 5.680 10.995 16.030 ;
      RECT 10.785 17.160 10.995 27.510 ;
      RECT 10.785 27.920 10.995 38.270 ;
      RECT 16.000 -5.080 16.210 4.920 ;
      RECT 16.000 5.680 16.210 15.680 ;
      RECT 16.000 17.160 16.210 27.160 ;
      RECT 16.000 27.920 16.210 37.920 ;
      RECT 16.460 -5.080 16.670 4.920 ;
      RECT 16.460 5.680 16.670 15.680 ;
      RECT 16.460 17.160 16.670 27.160 ;
      RECT 16.460 27.920 16.670 37.920 ;
      RECT 21.675 -5.080 21.885 5.270 ;
      RECT 21.675 5.680 21.885 16.030 ;
      RECT 21.675 17.160 21.885 27.510 ;
      RECT 21.675 27.920 21.885 38.270 ;
      RECT 26.890 -5.080 27.100 4.920 ;
      RECT 26.890 5.680 27.100 15.680 ;
      RECT 26.890 17.160 27.100 27.160 ;
      RECT 26.890 27.920 27.100 37.920 ;
      RECT 27.350 -5.080 27.560 4.920 ;
      RECT 27.350 5.680 27.560 15.680 ;
      RECT 27.350 17.160 27.560 27.160 ;
      RECT 27.350 27.920 27.560 37.920 ;
      RECT 28.225 38.490 60.505 38.990 ;
      RECT 32.565 -5.080 32.775 5.270 ;
      RECT 32.565 5.680 32.775 16.030 ;
      RECT 32.565 17.160 32.775 27.510 ;
      RECT 32.565 27.920 32.775 38.270 ;
      RECT 37.780 -5.080 37.990 4.920 ;
      RECT 37.780 5.680 37.990 15.680 ;
      RECT 37.780 17.160 37.990 27.160 ;
      RECT 37.780 27.920 37.990 37.920 ;
      RECT 38.240 -5.080 38.450 4.920 ;
      RECT 38.240 5.680 38.450 15.680 ;
      RECT 38.240 17.160 38.450 27.160 ;
      RECT 38.240 27.920 38.450 37.920 ;
      RECT 43.455 -5.080 43.665 5.270 ;
      RECT 43.455 5.680 43.665 16.030 ;
      RECT 43.455 17.160 43.665 27.510 ;
      RECT 43.455 27.920 43.665 38.270 ;
      RECT 48.670 -5.080 48.880 4.920 ;
      RECT 48.670 5.680 48.880 15.680 ;
      RECT 48.670 17.160 48.880 27.160 ;
      RECT 48.670 27.920 48.880 37.920 ;
      RECT 49.130 -5.080 49.340 4.920 ;
      RECT 49.130 5.680 49.340 15.680 ;
      RECT 49.130 17.160 49.340 27.160 ;
      RECT 49.130 27.920 49.340 37.920 ;
      RECT 54.345 -5.080 54.555 5.270 ;
      RECT 54.345 5.680 54.555 16.030 ;
      RECT 54.345 17.160 54.555 27.510 ;
      RECT 54.345 27.920 54.555 38.270 ;
      RECT 59.560 -5.080 59.770 4.920 ;
      RECT 59.560 5.680 59.770 15.680 ;
      RECT 59.560 17.160 59.770 27.160 ;
      RECT 59.560 27.920 59.770 37.920 ;
      RECT 60.005 -5.490 60.505 38.490 ;
    LAYER Metal2 ;
      RECT -9.955 5.750 43.705 5.950 ;
      RECT -9.955 17.230 43.705 17.430 ;
      RECT -8.655 6.170 48.920 6.370 ;
      RECT -8.655 17.650 38.030 17.850 ;
      RECT -7.355 6.590 38.030 6.790 ;
      RECT -7.355 18.070 48.920 18.270 ;
      RECT -6.055 -5.010 59.810 -4.810 ;
      RECT -6.055 7.010 59.810 7.210 ;
      RECT -6.055 18.490 59.810 18.690 ;
      RECT -6.055 27.990 59.810 28.190 ;
    LAYER Metal3 ;
      RECT -9.955 5.705 -9.355 16.875 ;
      RECT -8.655 6.125 -8.055 17.295 ;
      RECT -7.355 6.545 -6.755 17.715 ;
  END
END nmirror_w10l10

END LIBRARY
