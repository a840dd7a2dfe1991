VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_w10l10
  CLASS BLOCK ;
  FOREIGN mirror_w10l10 ;
  ORIGIN 9.990 6.190 ;
  SIZE 71.520 BY 56.700 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -7.390 29.035 -6.790 29.635 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -8.690 28.615 -8.090 29.215 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -9.990 28.195 -9.390 28.795 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 26.600 49.770 28.600 50.270 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT -6.090 -5.950 61.290 -5.450 ;
      RECT -6.090 -5.450 -5.590 16.210 ;
      RECT -6.090 16.210 60.790 16.710 ;
      RECT -6.090 16.710 -5.590 27.610 ;
      RECT -6.090 27.610 60.790 28.110 ;
      RECT -6.090 28.110 -5.590 50.270 ;
      RECT -5.590 49.770 26.600 50.270 ;
      RECT -5.320 -5.080 -5.110 4.920 ;
      RECT -5.320 5.680 -5.110 15.680 ;
      RECT -5.320 17.080 -5.110 27.080 ;
      RECT -5.320 28.480 -5.110 38.480 ;
      RECT -5.320 39.240 -5.110 49.240 ;
      RECT -0.105 -5.080 0.105 5.270 ;
      RECT -0.105 5.680 0.105 16.030 ;
      RECT -0.105 17.080 0.105 27.430 ;
      RECT -0.105 28.480 0.105 38.830 ;
      RECT -0.105 39.240 0.105 49.590 ;
      RECT 5.110 -5.080 5.320 4.920 ;
      RECT 5.110 5.680 5.320 15.680 ;
      RECT 5.110 17.080 5.320 27.080 ;
      RECT 5.110 28.480 5.320 38.480 ;
      RECT 5.110 39.240 5.320 49.240 ;
      RECT 5.720 -5.080 5.930 4.920 ;
      RECT 5.720 5.680 5.930 15.680 ;
      RECT 5.720 17.080 5.930 27.080 ;
      RECT 5.720 28.480 5.930 38.480 ;
      RECT 5.720 39.240 5.930 49.240 ;
      RECT 10.935 -5.080 11.145 5.270 ;
      RECT 10.935 5.680 11.145 16.030 ;
      RECT 10.935 17.080 11.145 27.430 ;
      RECT 10.935 28.480 11.145 38.830 ;
      RECT 10.935 39.240 11.145 49.590 ;
      RECT 16.150 -5.080 16.360 4.920 ;
      RECT 16.150 5.680 16.360 15.680 ;
      RECT 16.150 17.080 16.360 27.080 ;
      RECT 16.150 28.480 16.360 38.480 ;
      RECT 16.150 39.240 16.360 49.240 ;
      RECT 16.760 -5.080 16.970 4.920 ;
      RECT 16.760 5.680 16.970 15.680 ;
      RECT 16.760 17.080 16.970 27.080 ;
      RECT 16.760 28.480 16.970 38.480 ;
      RECT 16.760 39.240 16.970 49.240 ;
      RECT 21.975 -5.080 22.185 5.270 ;
      RECT 21.975 5.680 22.185 16.030 ;
      RECT 21.975 17.080 22.185 27.430 ;
      RECT 21.975 28.480 22.185 38.830 ;
      RECT 21.975 39.240 22.185 49.590 ;
      RECT 27.190 -5.080 27.400 4.920 ;
      RECT 27.190 5.680 27.400 15.680 ;
      RECT 27.190 17.080 27.400 27.080 ;
      RECT 27.190 28.480 27.400 38.480 ;
      RECT 27.190 39.240 27.400 49.240 ;
      RECT 27.800 -5.080 28.010 4.920 ;
      RECT 27.800 5.680 28.010 15.680 ;
      RECT 27.800 17.080 28.010 27.080 ;
      RECT 27.800 28.480 28.010 38.480 ;
      RECT 27.800 39.240 28.010 49.240 ;
      RECT 28.600 49.770 61.290 50.270 ;
      RECT 33.015 -5.080 33.225 5.270 ;
      RECT 33.015 5.680 33.225 16.030 ;
      RECT 33.015 17.080 33.225 27.430 ;
      RECT 33.015 28.480 33.225 38.830 ;
      RECT 33.015 39.240 33.225 49.590 ;
      RECT 38.230 -5.080 38.440 4.920 ;
      RECT 38.230 5.680 38.440 15.680 ;
      RECT 38.230 17.080 38.440 27.080 ;
      RECT 38.230 28.480 38.440 38.480 ;
      RECT 38.230 39.240 38.440 49.240 ;
      RECT 38.840 -5.080 39.050 4.920 ;
      RECT 38.840 5.680 39.050 15.680 ;
      RECT 38.840 17.080 39.050 27.080 ;
      RECT 38.840 28.480 39.050 38.480 ;
      RECT 38.840 39.240 39.050 49.240 ;
      RECT 44.055 -5.080 44.265 5.270 ;
      RECT 44.055 5.680 44.265 16.030 ;
      RECT 44.055 17.080 44.265 27.430 ;
      RECT 44.055 28.480 44.265 38.830 ;
      RECT 44.055 39.240 44.265 49.590 ;
      RECT 49.270 -5.080 49.480 4.920 ;
      RECT 49.270 5.680 49.480 15.680 ;
      RECT 49.270 17.080 49.480 27.080 ;
      RECT 49.270 28.480 49.480 38.480 ;
      RECT 49.270 39.240 49.480 49.240 ;
      RECT 49.880 -5.080 50.090 4.920 ;
      RECT 49.880 5.680 50.090 15.680 ;
      RECT 49.880 17.080 50.090 27.080 ;
      RECT 49.880 28.480 50.090 38.480 ;
      RECT 49.880 39.240 50.090 49.240 ;
      RECT 55.095 -5.080 55.305 5.270 ;
      RECT 55.095 5.680 55.305 16.030 ;
      RECT 55.095 17.080 55.305 27.430 ;
      RECT 55.095 28.480 55.305 38.830 ;
      RECT 55.095 39.240 55.305 49.590 ;
      RECT 60.310 -5.080 60.520 4.920 ;
      RECT 60.310 5.680 60.520 15.680 ;
      RECT 60.310 17.080 60.520 27.080 ;
      RECT 60.310 28.480 60.520 38.480 ;
      RECT 60.310 39.240 60.520 49.240 ;
      RECT 60.790 -5.450 61.290 49.770 ;
    LAYER Metal2 ;
      RECT -9.990 5.750 44.305 5.950 ;
      RECT -9.990 17.150 44.305 17.350 ;
      RECT -9.990 28.550 44.305 28.750 ;
      RECT -8.690 6.170 38.480 6.370 ;
      RECT -8.690 17.570 49.520 17.770 ;
      RECT -8.690 28.970 38.480 29.170 ;
      RECT -7.390 6.590 49.520 6.790 ;
      RECT -7.390 17.990 38.480 18.190 ;
      RECT -7.390 29.390 49.520 29.590 ;
      RECT -6.090 -5.010 60.560 -4.810 ;
      RECT -6.090 7.010 60.560 7.210 ;
      RECT -6.090 18.410 60.560 18.610 ;
      RECT -6.090 29.810 60.560 30.010 ;
      RECT -6.090 39.310 60.560 39.510 ;
    LAYER Metal3 ;
      RECT -9.990 5.705 -9.390 28.195 ;
      RECT -8.690 6.125 -8.090 28.615 ;
      RECT -7.390 6.545 -6.790 29.035 ;
  END
END mirror_w10l10

END LIBRARY
