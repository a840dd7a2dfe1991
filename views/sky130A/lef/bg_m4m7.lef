VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bg_m4m7
  CLASS BLOCK ;
  FOREIGN bg_m4m7 ;
  ORIGIN 10.550 3.220 ;
  SIZE 51.730 BY 20.930 ;
  PIN D4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -4.050 9.510 -3.450 10.110 ;
    END
  END D4
  PIN D7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -5.350 9.050 -4.750 9.650 ;
    END
  END D7
  PIN M4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -6.650 8.590 -6.050 9.190 ;
    END
  END M4
  PIN M7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -7.950 8.130 -7.350 8.730 ;
    END
  END M7
  PIN GC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -9.250 7.670 -8.650 8.270 ;
    END
  END GC
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -10.550 7.210 -9.950 7.810 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 18.125 17.030 20.125 17.530 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT -2.750 -3.040 41.000 -2.540 ;
      RECT -2.750 -2.540 -2.250 17.030 ;
      RECT -2.750 17.030 40.500 17.530 ;
      RECT -1.935 -2.060 -1.765 1.710 ;
      RECT -1.935 2.770 -1.765 6.540 ;
      RECT -1.935 7.600 -1.765 11.370 ;
      RECT -1.935 12.430 -1.765 16.200 ;
      RECT -1.595 1.980 0.175 2.310 ;
      RECT -1.595 6.810 0.175 7.140 ;
      RECT -1.595 11.640 0.175 11.970 ;
      RECT -1.595 16.470 0.175 16.800 ;
      RECT 0.415 -2.060 0.585 1.710 ;
      RECT 0.415 2.770 0.585 6.540 ;
      RECT 0.415 7.600 0.585 11.370 ;
      RECT 0.415 12.430 0.585 16.200 ;
      RECT 0.825 1.980 1.595 2.310 ;
      RECT 0.825 6.810 1.595 7.140 ;
      RECT 0.825 11.640 1.595 11.970 ;
      RECT 0.825 16.470 1.595 16.800 ;
      RECT 1.765 -2.060 1.935 1.710 ;
      RECT 1.765 2.770 1.935 6.540 ;
      RECT 1.765 7.600 1.935 11.370 ;
      RECT 1.765 12.430 1.935 16.200 ;
      RECT 2.315 -2.060 2.485 1.710 ;
      RECT 2.315 2.770 2.485 6.540 ;
      RECT 2.315 7.600 2.485 11.370 ;
      RECT 2.315 12.430 2.485 16.200 ;
      RECT 2.655 1.980 4.425 2.310 ;
      RECT 2.655 6.810 4.425 7.140 ;
      RECT 2.655 11.640 4.425 11.970 ;
      RECT 2.655 16.470 4.425 16.800 ;
      RECT 4.665 -2.060 4.835 1.710 ;
      RECT 4.665 2.770 4.835 6.540 ;
      RECT 4.665 7.600 4.835 11.370 ;
      RECT 4.665 12.430 4.835 16.200 ;
      RECT 5.075 1.980 5.845 2.310 ;
      RECT 5.075 6.810 5.845 7.140 ;
      RECT 5.075 11.640 5.845 11.970 ;
      RECT 5.075 16.470 5.845 16.800 ;
      RECT 6.015 -2.060 6.185 1.710 ;
      RECT 6.015 2.770 6.185 6.540 ;
      RECT 6.015 7.600 6.185 11.370 ;
      RECT 6.015 12.430 6.185 16.200 ;
      RECT 6.565 -2.060 6.735 1.710 ;
      RECT 6.565 2.770 6.735 6.540 ;
      RECT 6.565 7.600 6.735 11.370 ;
      RECT 6.565 12.430 6.735 16.200 ;
      RECT 6.905 1.980 8.675 2.310 ;
      RECT 6.905 6.810 8.675 7.140 ;
      RECT 6.905 11.640 8.675 11.970 ;
      RECT 6.905 16.470 8.675 16.800 ;
      RECT 8.915 -2.060 9.085 1.710 ;
      RECT 8.915 2.770 9.085 6.540 ;
      RECT 8.915 7.600 9.085 11.370 ;
      RECT 8.915 12.430 9.085 16.200 ;
      RECT 9.325 1.980 10.095 2.310 ;
      RECT 9.325 6.810 10.095 7.140 ;
      RECT 9.325 11.640 10.095 11.970 ;
      RECT 9.325 16.470 10.095 16.800 ;
      RECT 10.265 -2.060 10.435 1.710 ;
      RECT 10.265 2.770 10.435 6.540 ;
      RECT 10.265 7.600 10.435 11.370 ;
      RECT 10.265 12.430 10.435 16.200 ;
      RECT 10.815 -2.060 10.985 1.710 ;
      RECT 10.815 2.770 10.985 6.540 ;
      RECT 10.815 7.600 10.985 11.370 ;
      RECT 10.815 12.430 10.985 16.200 ;
      RECT 11.155 1.980 12.925 2.310 ;
      RECT 11.155 6.810 12.925 7.140 ;
      RECT 11.155 11.640 12.925 11.970 ;
      RECT 11.155 16.470 12.925 16.800 ;
      RECT 13.165 -2.060 13.335 1.710 ;
      RECT 13.165 2.770 13.335 6.540 ;
      RECT 13.165 7.600 13.335 11.370 ;
      RECT 13.165 12.430 13.335 16.200 ;
      RECT 13.575 1.980 14.345 2.310 ;
      RECT 13.575 6.810 14.345 7.140 ;
      RECT 13.575 11.640 14.345 11.970 ;
      RECT 13.575 16.470 14.345 16.800 ;
      RECT 14.515 -2.060 14.685 1.710 ;
      RECT 14.515 2.770 14.685 6.540 ;
      RECT 14.515 7.600 14.685 11.370 ;
      RECT 14.515 12.430 14.685 16.200 ;
      RECT 15.065 -2.060 15.235 1.710 ;
      RECT 15.065 2.770 15.235 6.540 ;
      RECT 15.065 7.600 15.235 11.370 ;
      RECT 15.065 12.430 15.235 16.200 ;
      RECT 15.405 1.980 17.175 2.310 ;
      RECT 15.405 6.810 17.175 7.140 ;
      RECT 15.405 11.640 17.175 11.970 ;
      RECT 15.405 16.470 17.175 16.800 ;
      RECT 17.415 -2.060 17.585 1.710 ;
      RECT 17.415 2.770 17.585 6.540 ;
      RECT 17.415 7.600 17.585 11.370 ;
      RECT 17.415 12.430 17.585 16.200 ;
      RECT 17.825 1.980 18.595 2.310 ;
      RECT 17.825 6.810 18.595 7.140 ;
      RECT 17.825 11.640 18.595 11.970 ;
      RECT 17.825 16.470 18.595 16.800 ;
      RECT 18.765 -2.060 18.935 1.710 ;
      RECT 18.765 2.770 18.935 6.540 ;
      RECT 18.765 7.600 18.935 11.370 ;
      RECT 18.765 12.430 18.935 16.200 ;
      RECT 19.315 -2.060 19.485 1.710 ;
      RECT 19.315 2.770 19.485 6.540 ;
      RECT 19.315 7.600 19.485 11.370 ;
      RECT 19.315 12.430 19.485 16.200 ;
      RECT 19.655 1.980 21.425 2.310 ;
      RECT 19.655 6.810 21.425 7.140 ;
      RECT 19.655 11.640 21.425 11.970 ;
      RECT 19.655 16.470 21.425 16.800 ;
      RECT 21.665 -2.060 21.835 1.710 ;
      RECT 21.665 2.770 21.835 6.540 ;
      RECT 21.665 7.600 21.835 11.370 ;
      RECT 21.665 12.430 21.835 16.200 ;
      RECT 22.075 1.980 22.845 2.310 ;
      RECT 22.075 6.810 22.845 7.140 ;
      RECT 22.075 11.640 22.845 11.970 ;
      RECT 22.075 16.470 22.845 16.800 ;
      RECT 23.015 -2.060 23.185 1.710 ;
      RECT 23.015 2.770 23.185 6.540 ;
      RECT 23.015 7.600 23.185 11.370 ;
      RECT 23.015 12.430 23.185 16.200 ;
      RECT 23.565 -2.060 23.735 1.710 ;
      RECT 23.565 2.770 23.735 6.540 ;
      RECT 23.565 7.600 23.735 11.370 ;
      RECT 23.565 12.430 23.735 16.200 ;
      RECT 23.905 1.980 25.675 2.310 ;
      RECT 23.905 6.810 25.675 7.140 ;
      RECT 23.905 11.640 25.675 11.970 ;
      RECT 23.905 16.470 25.675 16.800 ;
      RECT 25.915 -2.060 26.085 1.710 ;
      RECT 25.915 2.770 26.085 6.540 ;
      RECT 25.915 7.600 26.085 11.370 ;
      RECT 25.915 12.430 26.085 16.200 ;
      RECT 26.325 1.980 27.095 2.310 ;
      RECT 26.325 6.810 27.095 7.140 ;
      RECT 26.325 11.640 27.095 11.970 ;
      RECT 26.325 16.470 27.095 16.800 ;
      RECT 27.265 -2.060 27.435 1.710 ;
      RECT 27.265 2.770 27.435 6.540 ;
      RECT 27.265 7.600 27.435 11.370 ;
      RECT 27.265 12.430 27.435 16.200 ;
      RECT 27.815 -2.060 27.985 1.710 ;
      RECT 27.815 2.770 27.985 6.540 ;
      RECT 27.815 7.600 27.985 11.370 ;
      RECT 27.815 12.430 27.985 16.200 ;
      RECT 28.155 1.980 29.925 2.310 ;
      RECT 28.155 6.810 29.925 7.140 ;
      RECT 28.155 11.640 29.925 11.970 ;
      RECT 28.155 16.470 29.925 16.800 ;
      RECT 30.165 -2.060 30.335 1.710 ;
      RECT 30.165 2.770 30.335 6.540 ;
      RECT 30.165 7.600 30.335 11.370 ;
      RECT 30.165 12.430 30.335 16.200 ;
      RECT 30.575 1.980 31.345 2.310 ;
      RECT 30.575 6.810 31.345 7.140 ;
      RECT 30.575 11.640 31.345 11.970 ;
      RECT 30.575 16.470 31.345 16.800 ;
      RECT 31.515 -2.060 31.685 1.710 ;
      RECT 31.515 2.770 31.685 6.540 ;
      RECT 31.515 7.600 31.685 11.370 ;
      RECT 31.515 12.430 31.685 16.200 ;
      RECT 32.065 -2.060 32.235 1.710 ;
      RECT 32.065 2.770 32.235 6.540 ;
      RECT 32.065 7.600 32.235 11.370 ;
      RECT 32.065 12.430 32.235 16.200 ;
      RECT 32.405 1.980 34.175 2.310 ;
      RECT 32.405 6.810 34.175 7.140 ;
      RECT 32.405 11.640 34.175 11.970 ;
      RECT 32.405 16.470 34.175 16.800 ;
      RECT 34.415 -2.060 34.585 1.710 ;
      RECT 34.415 2.770 34.585 6.540 ;
      RECT 34.415 7.600 34.585 11.370 ;
      RECT 34.415 12.430 34.585 16.200 ;
      RECT 34.825 1.980 35.595 2.310 ;
      RECT 34.825 6.810 35.595 7.140 ;
      RECT 34.825 11.640 35.595 11.970 ;
      RECT 34.825 16.470 35.595 16.800 ;
      RECT 35.765 -2.060 35.935 1.710 ;
      RECT 35.765 2.770 35.935 6.540 ;
      RECT 35.765 7.600 35.935 11.370 ;
      RECT 35.765 12.430 35.935 16.200 ;
      RECT 36.315 -2.060 36.485 1.710 ;
      RECT 36.315 2.770 36.485 6.540 ;
      RECT 36.315 7.600 36.485 11.370 ;
      RECT 36.315 12.430 36.485 16.200 ;
      RECT 36.655 1.980 38.425 2.310 ;
      RECT 36.655 6.810 38.425 7.140 ;
      RECT 36.655 11.640 38.425 11.970 ;
      RECT 36.655 16.470 38.425 16.800 ;
      RECT 38.665 -2.060 38.835 1.710 ;
      RECT 38.665 2.770 38.835 6.540 ;
      RECT 38.665 7.600 38.835 11.370 ;
      RECT 38.665 12.430 38.835 16.200 ;
      RECT 39.075 1.980 39.845 2.310 ;
      RECT 39.075 6.810 39.845 7.140 ;
      RECT 39.075 11.640 39.845 11.970 ;
      RECT 39.075 16.470 39.845 16.800 ;
      RECT 40.015 -2.060 40.185 1.710 ;
      RECT 40.015 2.770 40.185 6.540 ;
      RECT 40.015 7.600 40.185 11.370 ;
      RECT 40.015 12.430 40.185 16.200 ;
      RECT 40.500 -2.540 41.000 17.530 ;
    LAYER met1 ;
      RECT -2.750 -3.040 40.500 -2.540 ;
      RECT -2.750 -2.540 -2.250 17.530 ;
      RECT -2.250 17.030 18.125 17.530 ;
      RECT -2.055 -2.175 -1.735 1.825 ;
      RECT -2.055 2.655 -1.735 6.655 ;
      RECT -2.055 7.485 -1.735 11.485 ;
      RECT -2.055 12.315 -1.735 16.315 ;
      RECT -1.595 -2.175 0.175 2.290 ;
      RECT -1.595 2.655 0.175 7.120 ;
      RECT -1.595 7.485 0.175 11.950 ;
      RECT -1.595 12.315 0.175 16.780 ;
      RECT 0.340 -2.175 0.660 1.825 ;
      RECT 0.340 2.655 0.660 6.655 ;
      RECT 0.340 7.485 0.660 11.485 ;
      RECT 0.340 12.315 0.660 16.315 ;
      RECT 0.825 -2.175 1.595 2.290 ;
      RECT 0.825 2.655 1.595 7.120 ;
      RECT 0.825 7.485 1.595 11.950 ;
      RECT 0.825 12.315 1.595 16.780 ;
      RECT 1.735 -2.175 2.055 1.825 ;
      RECT 1.735 2.655 2.055 6.655 ;
      RECT 1.735 7.485 2.055 11.485 ;
      RECT 1.735 12.315 2.055 16.315 ;
      RECT 2.195 -2.175 2.515 1.825 ;
      RECT 2.195 2.655 2.515 6.655 ;
      RECT 2.195 7.485 2.515 11.485 ;
      RECT 2.195 12.315 2.515 16.315 ;
      RECT 2.655 -2.175 4.425 2.290 ;
      RECT 2.655 2.655 4.425 7.120 ;
      RECT 2.655 7.485 4.425 11.950 ;
      RECT 2.655 12.315 4.425 16.780 ;
      RECT 4.590 -2.175 4.910 1.825 ;
      RECT 4.590 2.655 4.910 6.655 ;
      RECT 4.590 7.485 4.910 11.485 ;
      RECT 4.590 12.315 4.910 16.315 ;
      RECT 5.075 -2.175 5.845 2.290 ;
      RECT 5.075 2.655 5.845 7.120 ;
      RECT 5.075 7.485 5.845 11.950 ;
      RECT 5.075 12.315 5.845 16.780 ;
      RECT 5.985 -2.175 6.305 1.825 ;
      RECT 5.985 2.655 6.305 6.655 ;
      RECT 5.985 7.485 6.305 11.485 ;
      RECT 5.985 12.315 6.305 16.315 ;
      RECT 6.445 -2.175 6.765 1.825 ;
      RECT 6.445 2.655 6.765 6.655 ;
      RECT 6.445 7.485 6.765 11.485 ;
      RECT 6.445 12.315 6.765 16.315 ;
      RECT 6.905 -2.175 8.675 2.290 ;
      RECT 6.905 2.655 8.675 7.120 ;
      RECT 6.905 7.485 8.675 11.950 ;
      RECT 6.905 12.315 8.675 16.780 ;
      RECT 8.840 -2.175 9.160 1.825 ;
      RECT 8.840 2.655 9.160 6.655 ;
      RECT 8.840 7.485 9.160 11.485 ;
      RECT 8.840 12.315 9.160 16.315 ;
      RECT 9.325 -2.175 10.095 2.290 ;
      RECT 9.325 2.655 10.095 7.120 ;
      RECT 9.325 7.485 10.095 11.950 ;
      RECT 9.325 12.315 10.095 16.780 ;
      RECT 10.235 -2.175 10.555 1.825 ;
      RECT 10.235 2.655 10.555 6.655 ;
      RECT 10.235 7.485 10.555 11.485 ;
      RECT 10.235 12.315 10.555 16.315 ;
      RECT 10.695 -2.175 11.015 1.825 ;
      RECT 10.695 2.655 11.015 6.655 ;
      RECT 10.695 7.485 11.015 11.485 ;
      RECT 10.695 12.315 11.015 16.315 ;
      RECT 11.155 -2.175 12.925 2.290 ;
      RECT 11.155 2.655 12.925 7.120 ;
      RECT 11.155 7.485 12.925 11.950 ;
      RECT 11.155 12.315 12.925 16.780 ;
      RECT 13.090 -2.175 13.410 1.825 ;
      RECT 13.090 2.655 13.410 6.655 ;
      RECT 13.090 7.485 13.410 11.485 ;
      RECT 13.090 12.315 13.410 16.315 ;
      RECT 13.575 -2.175 14.345 2.290 ;
      RECT 13.575 2.655 14.345 7.120 ;
      RECT 13.575 7.485 14.345 11.950 ;
      RECT 13.575 12.315 14.345 16.780 ;
      RECT 14.485 -2.175 14.805 1.825 ;
      RECT 14.485 2.655 14.805 6.655 ;
      RECT 14.485 7.485 14.805 11.485 ;
      RECT 14.485 12.315 14.805 16.315 ;
      RECT 14.945 -2.175 15.265 1.825 ;
      RECT 14.945 2.655 15.265 6.655 ;
      RECT 14.945 7.485 15.265 11.485 ;
      RECT 14.945 12.315 15.265 16.315 ;
      RECT 15.405 -2.175 17.175 2.290 ;
      RECT 15.405 2.655 17.175 7.120 ;
      RECT 15.405 7.485 17.175 11.950 ;
      RECT 15.405 12.315 17.175 16.780 ;
      RECT 17.340 -2.175 17.660 1.825 ;
      RECT 17.340 2.655 17.660 6.655 ;
      RECT 17.340 7.485 17.660 11.485 ;
      RECT 17.340 12.315 17.660 16.315 ;
      RECT 17.825 -2.175 18.595 2.290 ;
      RECT 17.825 2.655 18.595 7.120 ;
      RECT 17.825 7.485 18.595 11.950 ;
      RECT 17.825 12.315 18.595 16.780 ;
      RECT 18.735 -2.175 19.055 1.825 ;
      RECT 18.735 2.655 19.055 6.655 ;
      RECT 18.735 7.485 19.055 11.485 ;
      RECT 18.735 12.315 19.055 16.315 ;
      RECT 19.195 -2.175 19.515 1.825 ;
      RECT 19.195 2.655 19.515 6.655 ;
      RECT 19.195 7.485 19.515 11.485 ;
      RECT 19.195 12.315 19.515 16.315 ;
      RECT 19.655 -2.175 21.425 2.290 ;
      RECT 19.655 2.655 21.425 7.120 ;
      RECT 19.655 7.485 21.425 11.950 ;
      RECT 19.655 12.315 21.425 16.780 ;
      RECT 20.125 17.030 40.500 17.530 ;
      RECT 21.590 -2.175 21.910 1.825 ;
      RECT 21.590 2.655 21.910 6.655 ;
      RECT 21.590 7.485 21.910 11.485 ;
      RECT 21.590 12.315 21.910 16.315 ;
      RECT 22.075 -2.175 22.845 2.290 ;
      RECT 22.075 2.655 22.845 7.120 ;
      RECT 22.075 7.485 22.845 11.950 ;
      RECT 22.075 12.315 22.845 16.780 ;
      RECT 22.985 -2.175 23.305 1.825 ;
      RECT 22.985 2.655 23.305 6.655 ;
      RECT 22.985 7.485 23.305 11.485 ;
      RECT 22.985 12.315 23.305 16.315 ;
      RECT 23.445 -2.175 23.765 1.825 ;
      RECT 23.445 2.655 23.765 6.655 ;
      RECT 23.445 7.485 23.765 11.485 ;
      RECT 23.445 12.315 23.765 16.315 ;
      RECT 23.905 -2.175 25.675 2.290 ;
      RECT 23.905 2.655 25.675 7.120 ;
      RECT 23.905 7.485 25.675 11.950 ;
      RECT 23.905 12.315 25.675 16.780 ;
      RECT 25.840 -2.175 26.160 1.825 ;
      RECT 25.840 2.655 26.160 6.655 ;
      RECT 25.840 7.485 26.160 11.485 ;
      RECT 25.840 12.315 26.160 16.315 ;
      RECT 26.325 -2.175 27.095 2.290 ;
      RECT 26.325 2.655 27.095 7.120 ;
      RECT 26.325 7.485 27.095 11.950 ;
      RECT 26.325 12.315 27.095 16.780 ;
      RECT 27.235 -2.175 27.555 1.825 ;
      RECT 27.235 2.655 27.555 6.655 ;
      RECT 27.235 7.485 27.555 11.485 ;
      RECT 27.235 12.315 27.555 16.315 ;
      RECT 27.695 -2.175 28.015 1.825 ;
      RECT 27.695 2.655 28.015 6.655 ;
      RECT 27.695 7.485 28.015 11.485 ;
      RECT 27.695 12.315 28.015 16.315 ;
      RECT 28.155 -2.175 29.925 2.290 ;
      RECT 28.155 2.655 29.925 7.120 ;
      RECT 28.155 7.485 29.925 11.950 ;
      RECT 28.155 12.315 29.925 16.780 ;
      RECT 30.090 -2.175 30.410 1.825 ;
      RECT 30.090 2.655 30.410 6.655 ;
      RECT 30.090 7.485 30.410 11.485 ;
      RECT 30.090 12.315 30.410 16.315 ;
      RECT 30.575 -2.175 31.345 2.290 ;
      RECT 30.575 2.655 31.345 7.120 ;
      RECT 30.575 7.485 31.345 11.950 ;
      RECT 30.575 12.315 31.345 16.780 ;
      RECT 31.485 -2.175 31.805 1.825 ;
      RECT 31.485 2.655 31.805 6.655 ;
      RECT 31.485 7.485 31.805 11.485 ;
      RECT 31.485 12.315 31.805 16.315 ;
      RECT 31.945 -2.175 32.265 1.825 ;
      RECT 31.945 2.655 32.265 6.655 ;
      RECT 31.945 7.485 32.265 11.485 ;
      RECT 31.945 12.315 32.265 16.315 ;
      RECT 32.405 -2.175 34.175 2.290 ;
      RECT 32.405 2.655 34.175 7.120 ;
      RECT 32.405 7.485 34.175 11.950 ;
      RECT 32.405 12.315 34.175 16.780 ;
      RECT 34.340 -2.175 34.660 1.825 ;
      RECT 34.340 2.655 34.660 6.655 ;
      RECT 34.340 7.485 34.660 11.485 ;
      RECT 34.340 12.315 34.660 16.315 ;
      RECT 34.825 -2.175 35.595 2.290 ;
      RECT 34.825 2.655 35.595 7.120 ;
      RECT 34.825 7.485 35.595 11.950 ;
      RECT 34.825 12.315 35.595 16.780 ;
      RECT 35.735 -2.175 36.055 1.825 ;
      RECT 35.735 2.655 36.055 6.655 ;
      RECT 35.735 7.485 36.055 11.485 ;
      RECT 35.735 12.315 36.055 16.315 ;
      RECT 36.195 -2.175 36.515 1.825 ;
      RECT 36.195 2.655 36.515 6.655 ;
      RECT 36.195 7.485 36.515 11.485 ;
      RECT 36.195 12.315 36.515 16.315 ;
      RECT 36.655 -2.175 38.425 2.290 ;
      RECT 36.655 2.655 38.425 7.120 ;
      RECT 36.655 7.485 38.425 11.950 ;
      RECT 36.655 12.315 38.425 16.780 ;
      RECT 38.590 -2.175 38.910 1.825 ;
      RECT 38.590 2.655 38.910 6.655 ;
      RECT 38.590 7.485 38.910 11.485 ;
      RECT 38.590 12.315 38.910 16.315 ;
      RECT 39.075 -2.175 39.845 2.290 ;
      RECT 39.075 2.655 39.845 7.120 ;
      RECT 39.075 7.485 39.845 11.950 ;
      RECT 39.075 12.315 39.845 16.780 ;
      RECT 39.985 -2.175 40.305 1.825 ;
      RECT 39.985 2.655 40.305 6.655 ;
      RECT 39.985 7.485 40.305 11.485 ;
      RECT 39.985 12.315 40.305 16.315 ;
      RECT 40.500 -3.040 41.000 17.530 ;
    LAYER met2 ;
      RECT -10.550 2.685 -10.435 2.945 ;
      RECT -10.550 7.515 -10.435 7.775 ;
      RECT -10.435 2.675 -10.065 2.955 ;
      RECT -10.435 7.505 -10.065 7.785 ;
      RECT -10.065 2.685 34.175 2.945 ;
      RECT -10.065 7.515 34.175 7.775 ;
      RECT -9.250 3.145 -9.135 3.405 ;
      RECT -9.250 7.975 -9.135 8.235 ;
      RECT -9.135 3.135 -8.765 3.415 ;
      RECT -9.135 7.965 -8.765 8.245 ;
      RECT -8.765 3.145 35.595 3.405 ;
      RECT -8.765 7.975 35.595 8.235 ;
      RECT -7.950 3.605 -7.835 3.865 ;
      RECT -7.950 8.435 -7.835 8.695 ;
      RECT -7.835 3.595 -7.465 3.875 ;
      RECT -7.835 8.425 -7.465 8.705 ;
      RECT -7.465 3.605 34.660 3.865 ;
      RECT -7.465 8.435 30.410 8.695 ;
      RECT -6.650 4.065 -6.535 4.325 ;
      RECT -6.650 8.895 -6.535 9.155 ;
      RECT -6.535 4.055 -6.165 4.335 ;
      RECT -6.535 8.885 -6.165 9.165 ;
      RECT -6.165 4.065 30.410 4.325 ;
      RECT -6.165 8.895 34.660 9.155 ;
      RECT -5.350 4.525 -5.235 4.785 ;
      RECT -5.350 9.355 -5.235 9.615 ;
      RECT -5.235 4.515 -4.865 4.795 ;
      RECT -5.235 9.345 -4.865 9.625 ;
      RECT -4.865 4.525 36.055 4.785 ;
      RECT -4.865 9.355 31.805 9.615 ;
      RECT -4.050 4.985 -3.935 5.245 ;
      RECT -4.050 9.815 -3.935 10.075 ;
      RECT -3.935 4.975 -3.565 5.255 ;
      RECT -3.935 9.805 -3.565 10.085 ;
      RECT -3.565 4.985 31.805 5.245 ;
      RECT -3.565 9.815 36.055 10.075 ;
      RECT -2.750 -2.145 40.305 -1.885 ;
      RECT -2.750 5.445 40.305 5.705 ;
      RECT -2.750 10.275 40.305 10.535 ;
      RECT -2.750 12.345 40.305 12.605 ;
    LAYER met3 ;
      RECT -10.550 2.650 -9.950 7.210 ;
      RECT -9.250 3.110 -8.650 7.670 ;
      RECT -7.950 3.570 -7.350 8.130 ;
      RECT -6.650 4.030 -6.050 8.590 ;
      RECT -5.350 4.490 -4.750 9.050 ;
      RECT -4.050 4.950 -3.450 9.510 ;
  END
END bg_m4m7

END LIBRARY
