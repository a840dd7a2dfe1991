VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bg_m4m7
  CLASS BLOCK ;
  FOREIGN bg_m4m7 ;
  ORIGIN 29.630 2.970 ;
  SIZE 178.870 BY 18.930 ;
  PIN D4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -23.130 8.725 -22.530 9.325 ;
    END
  END D4
  PIN D7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -24.430 8.275 -23.830 8.875 ;
    END
  END D7
  PIN M4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -25.730 7.825 -25.130 8.425 ;
    END
  END M4
  PIN M7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -27.030 7.375 -26.430 7.975 ;
    END
  END M7
  PIN GC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -28.330 6.925 -27.730 7.525 ;
    END
  END GC
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -29.630 6.475 -29.030 7.075 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 62.615 15.280 64.615 15.780 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT -21.830 -2.790 149.060 -2.290 ;
      RECT -21.830 -2.290 -21.330 15.280 ;
      RECT -21.830 15.280 148.560 15.780 ;
      RECT -21.015 -1.870 -20.845 1.520 ;
      RECT -21.015 2.460 -20.845 5.850 ;
      RECT -21.015 6.790 -20.845 10.180 ;
      RECT -21.015 11.120 -20.845 14.510 ;
      RECT -2.180 1.730 0.810 2.060 ;
      RECT -2.180 6.060 0.810 6.390 ;
      RECT -2.180 10.390 0.810 10.720 ;
      RECT -2.180 14.720 0.810 15.050 ;
      RECT 19.520 -1.870 19.690 1.520 ;
      RECT 19.520 2.460 19.690 5.850 ;
      RECT 19.520 6.790 19.690 10.180 ;
      RECT 19.520 11.120 19.690 14.510 ;
      RECT 19.905 1.730 20.675 2.060 ;
      RECT 19.905 6.060 20.675 6.390 ;
      RECT 19.905 10.390 20.675 10.720 ;
      RECT 19.905 14.720 20.675 15.050 ;
      RECT 20.845 -1.870 21.015 1.520 ;
      RECT 20.845 2.460 21.015 5.850 ;
      RECT 20.845 6.790 21.015 10.180 ;
      RECT 20.845 11.120 21.015 14.510 ;
      RECT 21.395 -1.870 21.565 1.520 ;
      RECT 21.395 2.460 21.565 5.850 ;
      RECT 21.395 6.790 21.565 10.180 ;
      RECT 21.395 11.120 21.565 14.510 ;
      RECT 40.230 1.730 43.220 2.060 ;
      RECT 40.230 6.060 43.220 6.390 ;
      RECT 40.230 10.390 43.220 10.720 ;
      RECT 40.230 14.720 43.220 15.050 ;
      RECT 61.930 -1.870 62.100 1.520 ;
      RECT 61.930 2.460 62.100 5.850 ;
      RECT 61.930 6.790 62.100 10.180 ;
      RECT 61.930 11.120 62.100 14.510 ;
      RECT 62.315 1.730 63.085 2.060 ;
      RECT 62.315 6.060 63.085 6.390 ;
      RECT 62.315 10.390 63.085 10.720 ;
      RECT 62.315 14.720 63.085 15.050 ;
      RECT 63.255 -1.870 63.425 1.520 ;
      RECT 63.255 2.460 63.425 5.850 ;
      RECT 63.255 6.790 63.425 10.180 ;
      RECT 63.255 11.120 63.425 14.510 ;
      RECT 63.805 -1.870 63.975 1.520 ;
      RECT 63.805 2.460 63.975 5.850 ;
      RECT 63.805 6.790 63.975 10.180 ;
      RECT 63.805 11.120 63.975 14.510 ;
      RECT 82.640 1.730 85.630 2.060 ;
      RECT 82.640 6.060 85.630 6.390 ;
      RECT 82.640 10.390 85.630 10.720 ;
      RECT 82.640 14.720 85.630 15.050 ;
      RECT 104.340 -1.870 104.510 1.520 ;
      RECT 104.340 2.460 104.510 5.850 ;
      RECT 104.340 6.790 104.510 10.180 ;
      RECT 104.340 11.120 104.510 14.510 ;
      RECT 104.725 1.730 105.495 2.060 ;
      RECT 104.725 6.060 105.495 6.390 ;
      RECT 104.725 10.390 105.495 10.720 ;
      RECT 104.725 14.720 105.495 15.050 ;
      RECT 105.665 -1.870 105.835 1.520 ;
      RECT 105.665 2.460 105.835 5.850 ;
      RECT 105.665 6.790 105.835 10.180 ;
      RECT 105.665 11.120 105.835 14.510 ;
      RECT 106.215 -1.870 106.385 1.520 ;
      RECT 106.215 2.460 106.385 5.850 ;
      RECT 106.215 6.790 106.385 10.180 ;
      RECT 106.215 11.120 106.385 14.510 ;
      RECT 125.050 1.730 128.040 2.060 ;
      RECT 125.050 6.060 128.040 6.390 ;
      RECT 125.050 10.390 128.040 10.720 ;
      RECT 125.050 14.720 128.040 15.050 ;
      RECT 146.750 -1.870 146.920 1.520 ;
      RECT 146.750 2.460 146.920 5.850 ;
      RECT 146.750 6.790 146.920 10.180 ;
      RECT 146.750 11.120 146.920 14.510 ;
      RECT 147.135 1.730 147.905 2.060 ;
      RECT 147.135 6.060 147.905 6.390 ;
      RECT 147.135 10.390 147.905 10.720 ;
      RECT 147.135 14.720 147.905 15.050 ;
      RECT 148.075 -1.870 148.245 1.520 ;
      RECT 148.075 2.460 148.245 5.850 ;
      RECT 148.075 6.790 148.245 10.180 ;
      RECT 148.075 11.120 148.245 14.510 ;
      RECT 148.560 -2.290 149.060 15.780 ;
    LAYER met1 ;
      RECT -21.830 -2.790 148.560 -2.290 ;
      RECT -21.830 -2.290 -21.330 15.780 ;
      RECT -21.330 15.280 62.615 15.780 ;
      RECT -21.135 -1.925 -20.815 1.575 ;
      RECT -21.135 2.405 -20.815 5.905 ;
      RECT -21.135 6.735 -20.815 10.235 ;
      RECT -21.135 11.065 -20.815 14.565 ;
      RECT -2.180 -1.925 0.810 2.040 ;
      RECT -2.180 2.405 0.810 6.370 ;
      RECT -2.180 6.735 0.810 10.700 ;
      RECT -2.180 11.065 0.810 15.030 ;
      RECT 19.445 -1.925 19.765 1.575 ;
      RECT 19.445 2.405 19.765 5.905 ;
      RECT 19.445 6.735 19.765 10.235 ;
      RECT 19.445 11.065 19.765 14.565 ;
      RECT 19.905 -1.925 20.675 2.040 ;
      RECT 19.905 2.405 20.675 6.370 ;
      RECT 19.905 6.735 20.675 10.700 ;
      RECT 19.905 11.065 20.675 15.030 ;
      RECT 20.815 -1.925 21.135 1.575 ;
      RECT 20.815 2.405 21.135 5.905 ;
      RECT 20.815 6.735 21.135 10.235 ;
      RECT 20.815 11.065 21.135 14.565 ;
      RECT 21.275 -1.925 21.595 1.575 ;
      RECT 21.275 2.405 21.595 5.905 ;
      RECT 21.275 6.735 21.595 10.235 ;
      RECT 21.275 11.065 21.595 14.565 ;
      RECT 40.230 -1.925 43.220 2.040 ;
      RECT 40.230 2.405 43.220 6.370 ;
      RECT 40.230 6.735 43.220 10.700 ;
      RECT 40.230 11.065 43.220 15.030 ;
      RECT 61.855 -1.925 62.175 1.575 ;
      RECT 61.855 2.405 62.175 5.905 ;
      RECT 61.855 6.735 62.175 10.235 ;
      RECT 61.855 11.065 62.175 14.565 ;
      RECT 62.315 -1.925 63.085 2.040 ;
      RECT 62.315 2.405 63.085 6.370 ;
      RECT 62.315 6.735 63.085 10.700 ;
      RECT 62.315 11.065 63.085 15.030 ;
      RECT 63.225 -1.925 63.545 1.575 ;
      RECT 63.225 2.405 63.545 5.905 ;
      RECT 63.225 6.735 63.545 10.235 ;
      RECT 63.225 11.065 63.545 14.565 ;
      RECT 63.685 -1.925 64.005 1.575 ;
      RECT 63.685 2.405 64.005 5.905 ;
      RECT 63.685 6.735 64.005 10.235 ;
      RECT 63.685 11.065 64.005 14.565 ;
      RECT 64.615 15.280 148.560 15.780 ;
      RECT 82.640 -1.925 85.630 2.040 ;
      RECT 82.640 2.405 85.630 6.370 ;
      RECT 82.640 6.735 85.630 10.700 ;
      RECT 82.640 11.065 85.630 15.030 ;
      RECT 104.265 -1.925 104.585 1.575 ;
      RECT 104.265 2.405 104.585 5.905 ;
      RECT 104.265 6.735 104.585 10.235 ;
      RECT 104.265 11.065 104.585 14.565 ;
      RECT 104.725 -1.925 105.495 2.040 ;
      RECT 104.725 2.405 105.495 6.370 ;
      RECT 104.725 6.735 105.495 10.700 ;
      RECT 104.725 11.065 105.495 15.030 ;
      RECT 105.635 -1.925 105.955 1.575 ;
      RECT 105.635 2.405 105.955 5.905 ;
      RECT 105.635 6.735 105.955 10.235 ;
      RECT 105.635 11.065 105.955 14.565 ;
      RECT 106.095 -1.925 106.415 1.575 ;
      RECT 106.095 2.405 106.415 5.905 ;
      RECT 106.095 6.735 106.415 10.235 ;
      RECT 106.095 11.065 106.415 14.565 ;
      RECT 125.050 -1.925 128.040 2.040 ;
      RECT 125.050 2.405 128.040 6.370 ;
      RECT 125.050 6.735 128.040 10.700 ;
      RECT 125.050 11.065 128.040 15.030 ;
      RECT 146.675 -1.925 146.995 1.575 ;
      RECT 146.675 2.405 146.995 5.905 ;
      RECT 146.675 6.735 146.995 10.235 ;
      RECT 146.675 11.065 146.995 14.565 ;
      RECT 147.135 -1.925 147.905 2.040 ;
      RECT 147.135 2.405 147.905 6.370 ;
      RECT 147.135 6.735 147.905 10.700 ;
      RECT 147.135 11.065 147.905 15.030 ;
      RECT 148.045 -1.925 148.365 1.575 ;
      RECT 148.045 2.405 148.365 5.905 ;
      RECT 148.045 6.735 148.365 10.235 ;
      RECT 148.045 11.065 148.365 14.565 ;
      RECT 148.560 -2.790 149.060 15.780 ;
    LAYER met2 ;
      RECT -29.630 2.450 -29.515 2.710 ;
      RECT -29.630 6.780 -29.515 7.040 ;
      RECT -29.515 2.440 -29.145 2.720 ;
      RECT -29.515 6.770 -29.145 7.050 ;
      RECT -29.145 2.450 85.630 2.710 ;
      RECT -29.145 6.780 85.630 7.040 ;
      RECT -28.330 2.900 -28.215 3.160 ;
      RECT -28.330 7.230 -28.215 7.490 ;
      RECT -28.215 2.890 -27.845 3.170 ;
      RECT -28.215 7.220 -27.845 7.500 ;
      RECT -27.845 2.900 105.495 3.160 ;
      RECT -27.845 7.230 105.495 7.490 ;
      RECT -27.030 3.350 -26.915 3.610 ;
      RECT -27.030 7.680 -26.915 7.940 ;
      RECT -26.915 3.340 -26.545 3.620 ;
      RECT -26.915 7.670 -26.545 7.950 ;
      RECT -26.545 3.350 62.175 3.610 ;
      RECT -26.545 7.680 104.585 7.940 ;
      RECT -25.730 3.800 -25.615 4.060 ;
      RECT -25.730 8.130 -25.615 8.390 ;
      RECT -25.615 3.790 -25.245 4.070 ;
      RECT -25.615 8.120 -25.245 8.400 ;
      RECT -25.245 3.800 104.585 4.060 ;
      RECT -25.245 8.130 62.175 8.390 ;
      RECT -24.430 4.250 -24.315 4.510 ;
      RECT -24.430 8.580 -24.315 8.840 ;
      RECT -24.315 4.240 -23.945 4.520 ;
      RECT -24.315 8.570 -23.945 8.850 ;
      RECT -23.945 4.250 63.545 4.510 ;
      RECT -23.945 8.580 105.955 8.840 ;
      RECT -23.130 4.700 -23.015 4.960 ;
      RECT -23.130 9.030 -23.015 9.290 ;
      RECT -23.015 4.690 -22.645 4.970 ;
      RECT -23.015 9.020 -22.645 9.300 ;
      RECT -22.645 4.700 105.955 4.960 ;
      RECT -22.645 9.030 63.545 9.290 ;
      RECT -21.830 -1.880 148.365 -1.620 ;
      RECT -21.830 5.150 148.365 5.410 ;
      RECT -21.830 9.480 148.365 9.740 ;
      RECT -21.830 11.110 148.365 11.370 ;
    LAYER met3 ;
      RECT -29.630 2.415 -29.030 6.475 ;
      RECT -28.330 2.865 -27.730 6.925 ;
      RECT -27.030 3.315 -26.430 7.375 ;
      RECT -25.730 3.765 -25.130 7.825 ;
      RECT -24.430 4.215 -23.830 8.275 ;
      RECT -23.130 4.665 -22.530 8.725 ;
  END
END bg_m4m7

END LIBRARY
