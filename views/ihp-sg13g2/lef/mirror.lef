VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror
  CLASS BLOCK ;
  FOREIGN mirror ;
  ORIGIN 5.990 2.190 ;
  SIZE 26.560 BY 12.660 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -3.390 4.985 -2.790 5.585 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -4.690 4.565 -4.090 5.165 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -5.990 4.145 -5.390 4.745 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.120 9.730 10.120 10.230 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT -2.090 -1.950 19.830 -1.450 ;
      RECT -2.090 -1.450 -1.590 9.730 ;
      RECT -2.090 9.730 8.120 10.230 ;
      RECT -1.320 -1.080 -1.110 0.920 ;
      RECT -1.320 1.680 -1.110 3.680 ;
      RECT -1.320 4.440 -1.110 6.440 ;
      RECT -1.320 7.200 -1.110 9.200 ;
      RECT -0.105 -1.080 0.105 1.270 ;
      RECT -0.105 1.680 0.105 4.030 ;
      RECT -0.105 4.440 0.105 6.790 ;
      RECT -0.105 7.200 0.105 9.550 ;
      RECT 1.110 -1.080 1.320 0.920 ;
      RECT 1.110 1.680 1.320 3.680 ;
      RECT 1.110 4.440 1.320 6.440 ;
      RECT 1.110 7.200 1.320 9.200 ;
      RECT 1.720 -1.080 1.930 0.920 ;
      RECT 1.720 1.680 1.930 3.680 ;
      RECT 1.720 4.440 1.930 6.440 ;
      RECT 1.720 7.200 1.930 9.200 ;
      RECT 2.935 -1.080 3.145 1.270 ;
      RECT 2.935 1.680 3.145 4.030 ;
      RECT 2.935 4.440 3.145 6.790 ;
      RECT 2.935 7.200 3.145 9.550 ;
      RECT 4.150 -1.080 4.360 0.920 ;
      RECT 4.150 1.680 4.360 3.680 ;
      RECT 4.150 4.440 4.360 6.440 ;
      RECT 4.150 7.200 4.360 9.200 ;
      RECT 4.760 -1.080 4.970 0.920 ;
      RECT 4.760 1.680 4.970 3.680 ;
      RECT 4.760 4.440 4.970 6.440 ;
      RECT 4.760 7.200 4.970 9.200 ;
      RECT 5.975 -1.080 6.185 1.270 ;
      RECT 5.975 1.680 6.185 4.030 ;
      RECT 5.975 4.440 6.185 6.790 ;
      RECT 5.975 7.200 6.185 9.550 ;
      RECT 7.190 -1.080 7.400 0.920 ;
      RECT 7.190 1.680 7.400 3.680 ;
      RECT 7.190 4.440 7.400 6.440 ;
      RECT 7.190 7.200 7.400 9.200 ;
      RECT 7.800 -1.080 8.010 0.920 ;
      RECT 7.800 1.680 8.010 3.680 ;
      RECT 7.800 4.440 8.010 6.440 ;
      RECT 7.800 7.200 8.010 9.200 ;
      RECT 9.015 -1.080 9.225 1.270 ;
      RECT 9.015 1.680 9.225 4.030 ;
      RECT 9.015 4.440 9.225 6.790 ;
      RECT 9.015 7.200 9.225 9.550 ;
      RECT 10.120 9.730 20.330 10.230 ;
      RECT 10.230 -1.080 10.440 0.920 ;
      RECT 10.230 1.680 10.440 3.680 ;
      RECT 10.230 4.440 10.440 6.440 ;
      RECT 10.230 7.200 10.440 9.200 ;
      RECT 10.840 -1.080 11.050 0.920 ;
      RECT 10.840 1.680 11.050 3.680 ;
      RECT 10.840 4.440 11.050 6.440 ;
      RECT 10.840 7.200 11.050 9.200 ;
      RECT 12.055 -1.080 12.265 1.270 ;
      RECT 12.055 1.680 12.265 4.030 ;
      RECT 12.055 4.440 12.265 6.790 ;
      RECT 12.055 7.200 12.265 9.550 ;
      RECT 13.270 -1.080 13.480 0.920 ;
      RECT 13.270 1.680 13.480 3.680 ;
      RECT 13.270 4.440 13.480 6.440 ;
      RECT 13.270 7.200 13.480 9.200 ;
      RECT 13.880 -1.080 14.090 0.920 ;
      RECT 13.880 1.680 14.090 3.680 ;
      RECT 13.880 4.440 14.090 6.440 ;
      RECT 13.880 7.200 14.090 9.200 ;
      RECT 15.095 -1.080 15.305 1.270 ;
      RECT 15.095 1.680 15.305 4.030 ;
      RECT 15.095 4.440 15.305 6.790 ;
      RECT 15.095 7.200 15.305 9.550 ;
      RECT 16.310 -1.080 16.520 0.920 ;
      RECT 16.310 1.680 16.520 3.680 ;
      RECT 16.310 4.440 16.520 6.440 ;
      RECT 16.310 7.200 16.520 9.200 ;
      RECT 16.920 -1.080 17.130 0.920 ;
      RECT 16.920 1.680 17.130 3.680 ;
      RECT 16.920 4.440 17.130 6.440 ;
      RECT 16.920 7.200 17.130 9.200 ;
      RECT 18.135 -1.080 18.345 1.270 ;
      RECT 18.135 1.680 18.345 4.030 ;
      RECT 18.135 4.440 18.345 6.790 ;
      RECT 18.135 7.200 18.345 9.550 ;
      RECT 19.350 -1.080 19.560 0.920 ;
      RECT 19.350 1.680 19.560 3.680 ;
      RECT 19.350 4.440 19.560 6.440 ;
      RECT 19.350 7.200 19.560 9.200 ;
      RECT 19.830 -1.950 20.330 9.730 ;
    LAYER Metal2 ;
      RECT -5.990 1.740 15.345 1.940 ;
      RECT -5.990 4.500 15.345 4.700 ;
      RECT -4.690 2.160 16.560 2.360 ;
      RECT -4.690 4.920 16.560 5.120 ;
      RECT -3.390 2.580 10.480 2.780 ;
      RECT -3.390 5.340 10.480 5.540 ;
      RECT -2.090 -1.020 19.600 -0.820 ;
      RECT -2.090 3.000 19.600 3.200 ;
      RECT -2.090 5.760 19.600 5.960 ;
      RECT -2.090 7.260 19.600 7.460 ;
    LAYER Metal3 ;
      RECT -5.990 1.695 -5.390 4.145 ;
      RECT -4.690 2.115 -4.090 4.565 ;
      RECT -3.390 2.535 -2.790 4.985 ;
  END
END mirror

END LIBRARY
