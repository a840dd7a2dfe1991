VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bg_core_mirror
  CLASS BLOCK ;
  FOREIGN bg_core_mirror ;
  ORIGIN 14.150 5.220 ;
  SIZE 74.330 BY 37.680 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -5.050 16.960 -4.450 17.560 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -6.350 16.540 -5.750 17.140 ;
    END
  END DB
  PIN D3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -7.650 16.120 -7.050 16.720 ;
    END
  END D3
  PIN MA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -8.950 15.700 -8.350 16.300 ;
    END
  END MA
  PIN MB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -10.250 15.280 -9.650 15.880 ;
    END
  END MB
  PIN M3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -11.550 14.860 -10.950 15.460 ;
    END
  END M3
  PIN GC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -12.850 14.440 -12.250 15.040 ;
    END
  END GC
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -14.150 14.020 -13.550 14.620 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 27.125 31.780 29.125 32.280 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT -3.750 -5.040 60.000 -4.540 ;
      RECT -3.750 -4.540 -3.250 13.370 ;
      RECT -3.750 13.370 59.500 13.870 ;
      RECT -3.750 13.870 -3.250 31.780 ;
      RECT -3.750 31.780 59.500 32.280 ;
      RECT -2.935 -4.080 -2.765 3.730 ;
      RECT -2.935 4.750 -2.765 12.560 ;
      RECT -2.935 14.330 -2.765 22.140 ;
      RECT -2.935 23.160 -2.765 30.970 ;
      RECT -2.205 3.980 0.785 4.310 ;
      RECT -2.205 12.810 0.785 13.140 ;
      RECT -2.205 22.390 0.785 22.720 ;
      RECT -2.205 31.220 0.785 31.550 ;
      RECT 1.415 -4.080 1.585 3.730 ;
      RECT 1.415 4.750 1.585 12.560 ;
      RECT 1.415 14.330 1.585 22.140 ;
      RECT 1.415 23.160 1.585 30.970 ;
      RECT 1.825 3.980 2.595 4.310 ;
      RECT 1.825 12.810 2.595 13.140 ;
      RECT 1.825 22.390 2.595 22.720 ;
      RECT 1.825 31.220 2.595 31.550 ;
      RECT 2.765 -4.080 2.935 3.730 ;
      RECT 2.765 4.750 2.935 12.560 ;
      RECT 2.765 14.330 2.935 22.140 ;
      RECT 2.765 23.160 2.935 30.970 ;
      RECT 3.315 -4.080 3.485 3.730 ;
      RECT 3.315 4.750 3.485 12.560 ;
      RECT 3.315 14.330 3.485 22.140 ;
      RECT 3.315 23.160 3.485 30.970 ;
      RECT 4.045 3.980 7.035 4.310 ;
      RECT 4.045 12.810 7.035 13.140 ;
      RECT 4.045 22.390 7.035 22.720 ;
      RECT 4.045 31.220 7.035 31.550 ;
      RECT 7.665 -4.080 7.835 3.730 ;
      RECT 7.665 4.750 7.835 12.560 ;
      RECT 7.665 14.330 7.835 22.140 ;
      RECT 7.665 23.160 7.835 30.970 ;
      RECT 8.075 3.980 8.845 4.310 ;
      RECT 8.075 12.810 8.845 13.140 ;
      RECT 8.075 22.390 8.845 22.720 ;
      RECT 8.075 31.220 8.845 31.550 ;
      RECT 9.015 -4.080 9.185 3.730 ;
      RECT 9.015 4.750 9.185 12.560 ;
      RECT 9.015 14.330 9.185 22.140 ;
      RECT 9.015 23.160 9.185 30.970 ;
      RECT 9.565 -4.080 9.735 3.730 ;
      RECT 9.565 4.750 9.735 12.560 ;
      RECT 9.565 14.330 9.735 22.140 ;
      RECT 9.565 23.160 9.735 30.970 ;
      RECT 10.295 3.980 13.285 4.310 ;
      RECT 10.295 12.810 13.285 13.140 ;
      RECT 10.295 22.390 13.285 22.720 ;
      RECT 10.295 31.220 13.285 31.550 ;
      RECT 13.915 -4.080 14.085 3.730 ;
      RECT 13.915 4.750 14.085 12.560 ;
      RECT 13.915 14.330 14.085 22.140 ;
      RECT 13.915 23.160 14.085 30.970 ;
      RECT 14.325 3.980 15.095 4.310 ;
      RECT 14.325 12.810 15.095 13.140 ;
      RECT 14.325 22.390 15.095 22.720 ;
      RECT 14.325 31.220 15.095 31.550 ;
      RECT 15.265 -4.080 15.435 3.730 ;
      RECT 15.265 4.750 15.435 12.560 ;
      RECT 15.265 14.330 15.435 22.140 ;
      RECT 15.265 23.160 15.435 30.970 ;
      RECT 15.815 -4.080 15.985 3.730 ;
      RECT 15.815 4.750 15.985 12.560 ;
      RECT 15.815 14.330 15.985 22.140 ;
      RECT 15.815 23.160 15.985 30.970 ;
      RECT 16.545 3.980 19.535 4.310 ;
      RECT 16.545 12.810 19.535 13.140 ;
      RECT 16.545 22.390 19.535 22.720 ;
      RECT 16.545 31.220 19.535 31.550 ;
      RECT 20.165 -4.080 20.335 3.730 ;
      RECT 20.165 4.750 20.335 12.560 ;
      RECT 20.165 14.330 20.335 22.140 ;
      RECT 20.165 23.160 20.335 30.970 ;
      RECT 20.575 3.980 21.345 4.310 ;
      RECT 20.575 12.810 21.345 13.140 ;
      RECT 20.575 22.390 21.345 22.720 ;
      RECT 20.575 31.220 21.345 31.550 ;
      RECT 21.515 -4.080 21.685 3.730 ;
      RECT 21.515 4.750 21.685 12.560 ;
      RECT 21.515 14.330 21.685 22.140 ;
      RECT 21.515 23.160 21.685 30.970 ;
      RECT 22.065 -4.080 22.235 3.730 ;
      RECT 22.065 4.750 22.235 12.560 ;
      RECT 22.065 14.330 22.235 22.140 ;
      RECT 22.065 23.160 22.235 30.970 ;
      RECT 22.795 3.980 25.785 4.310 ;
      RECT 22.795 12.810 25.785 13.140 ;
      RECT 22.795 22.390 25.785 22.720 ;
      RECT 22.795 31.220 25.785 31.550 ;
      RECT 26.415 -4.080 26.585 3.730 ;
      RECT 26.415 4.750 26.585 12.560 ;
      RECT 26.415 14.330 26.585 22.140 ;
      RECT 26.415 23.160 26.585 30.970 ;
      RECT 26.825 3.980 27.595 4.310 ;
      RECT 26.825 12.810 27.595 13.140 ;
      RECT 26.825 22.390 27.595 22.720 ;
      RECT 26.825 31.220 27.595 31.550 ;
      RECT 27.765 -4.080 27.935 3.730 ;
      RECT 27.765 4.750 27.935 12.560 ;
      RECT 27.765 14.330 27.935 22.140 ;
      RECT 27.765 23.160 27.935 30.970 ;
      RECT 28.315 -4.080 28.485 3.730 ;
      RECT 28.315 4.750 28.485 12.560 ;
      RECT 28.315 14.330 28.485 22.140 ;
      RECT 28.315 23.160 28.485 30.970 ;
      RECT 29.045 3.980 32.035 4.310 ;
      RECT 29.045 12.810 32.035 13.140 ;
      RECT 29.045 22.390 32.035 22.720 ;
      RECT 29.045 31.220 32.035 31.550 ;
      RECT 32.665 -4.080 32.835 3.730 ;
      RECT 32.665 4.750 32.835 12.560 ;
      RECT 32.665 14.330 32.835 22.140 ;
      RECT 32.665 23.160 32.835 30.970 ;
      RECT 33.075 3.980 33.845 4.310 ;
      RECT 33.075 12.810 33.845 13.140 ;
      RECT 33.075 22.390 33.845 22.720 ;
      RECT 33.075 31.220 33.845 31.550 ;
      RECT 34.015 -4.080 34.185 3.730 ;
      RECT 34.015 4.750 34.185 12.560 ;
      RECT 34.015 14.330 34.185 22.140 ;
      RECT 34.015 23.160 34.185 30.970 ;
      RECT 34.565 -4.080 34.735 3.730 ;
      RECT 34.565 4.750 34.735 12.560 ;
      RECT 34.565 14.330 34.735 22.140 ;
      RECT 34.565 23.160 34.735 30.970 ;
      RECT 35.295 3.980 38.285 4.310 ;
      RECT 35.295 12.810 38.285 13.140 ;
      RECT 35.295 22.390 38.285 22.720 ;
      RECT 35.295 31.220 38.285 31.550 ;
      RECT 38.915 -4.080 39.085 3.730 ;
      RECT 38.915 4.750 39.085 12.560 ;
      RECT 38.915 14.330 39.085 22.140 ;
      RECT 38.915 23.160 39.085 30.970 ;
      RECT 39.325 3.980 40.095 4.310 ;
      RECT 39.325 12.810 40.095 13.140 ;
      RECT 39.325 22.390 40.095 22.720 ;
      RECT 39.325 31.220 40.095 31.550 ;
      RECT 40.265 -4.080 40.435 3.730 ;
      RECT 40.265 4.750 40.435 12.560 ;
      RECT 40.265 14.330 40.435 22.140 ;
      RECT 40.265 23.160 40.435 30.970 ;
      RECT 40.815 -4.080 40.985 3.730 ;
      RECT 40.815 4.750 40.985 12.560 ;
      RECT 40.815 14.330 40.985 22.140 ;
      RECT 40.815 23.160 40.985 30.970 ;
      RECT 41.545 3.980 44.535 4.310 ;
      RECT 41.545 12.810 44.535 13.140 ;
      RECT 41.545 22.390 44.535 22.720 ;
      RECT 41.545 31.220 44.535 31.550 ;
      RECT 45.165 -4.080 45.335 3.730 ;
      RECT 45.165 4.750 45.335 12.560 ;
      RECT 45.165 14.330 45.335 22.140 ;
      RECT 45.165 23.160 45.335 30.970 ;
      RECT 45.575 3.980 46.345 4.310 ;
      RECT 45.575 12.810 46.345 13.140 ;
      RECT 45.575 22.390 46.345 22.720 ;
      RECT 45.575 31.220 46.345 31.550 ;
      RECT 46.515 -4.080 46.685 3.730 ;
      RECT 46.515 4.750 46.685 12.560 ;
      RECT 46.515 14.330 46.685 22.140 ;
      RECT 46.515 23.160 46.685 30.970 ;
      RECT 47.065 -4.080 47.235 3.730 ;
      RECT 47.065 4.750 47.235 12.560 ;
      RECT 47.065 14.330 47.235 22.140 ;
      RECT 47.065 23.160 47.235 30.970 ;
      RECT 47.795 3.980 50.785 4.310 ;
      RECT 47.795 12.810 50.785 13.140 ;
      RECT 47.795 22.390 50.785 22.720 ;
      RECT 47.795 31.220 50.785 31.550 ;
      RECT 51.415 -4.080 51.585 3.730 ;
      RECT 51.415 4.750 51.585 12.560 ;
      RECT 51.415 14.330 51.585 22.140 ;
      RECT 51.415 23.160 51.585 30.970 ;
      RECT 51.825 3.980 52.595 4.310 ;
      RECT 51.825 12.810 52.595 13.140 ;
      RECT 51.825 22.390 52.595 22.720 ;
      RECT 51.825 31.220 52.595 31.550 ;
      RECT 52.765 -4.080 52.935 3.730 ;
      RECT 52.765 4.750 52.935 12.560 ;
      RECT 52.765 14.330 52.935 22.140 ;
      RECT 52.765 23.160 52.935 30.970 ;
      RECT 53.315 -4.080 53.485 3.730 ;
      RECT 53.315 4.750 53.485 12.560 ;
      RECT 53.315 14.330 53.485 22.140 ;
      RECT 53.315 23.160 53.485 30.970 ;
      RECT 54.045 3.980 57.035 4.310 ;
      RECT 54.045 12.810 57.035 13.140 ;
      RECT 54.045 22.390 57.035 22.720 ;
      RECT 54.045 31.220 57.035 31.550 ;
      RECT 57.665 -4.080 57.835 3.730 ;
      RECT 57.665 4.750 57.835 12.560 ;
      RECT 57.665 14.330 57.835 22.140 ;
      RECT 57.665 23.160 57.835 30.970 ;
      RECT 58.075 3.980 58.845 4.310 ;
      RECT 58.075 12.810 58.845 13.140 ;
      RECT 58.075 22.390 58.845 22.720 ;
      RECT 58.075 31.220 58.845 31.550 ;
      RECT 59.015 -4.080 59.185 3.730 ;
      RECT 59.015 4.750 59.185 12.560 ;
      RECT 59.015 14.330 59.185 22.140 ;
      RECT 59.015 23.160 59.185 30.970 ;
      RECT 59.500 -4.540 60.000 32.280 ;
    LAYER met1 ;
      RECT -3.750 -5.040 60.000 -4.540 ;
      RECT -3.750 -4.540 -3.250 13.370 ;
      RECT -3.750 13.370 59.500 13.870 ;
      RECT -3.750 13.870 -3.250 32.280 ;
      RECT -3.250 31.780 27.125 32.280 ;
      RECT -3.055 -4.175 -2.735 3.825 ;
      RECT -3.055 4.655 -2.735 12.655 ;
      RECT -3.055 14.235 -2.735 22.235 ;
      RECT -3.055 23.065 -2.735 31.065 ;
      RECT -2.205 -4.175 0.785 4.290 ;
      RECT -2.205 4.655 0.785 13.120 ;
      RECT -2.205 14.235 0.785 22.700 ;
      RECT -2.205 23.065 0.785 31.530 ;
      RECT 1.340 -4.175 1.660 3.825 ;
      RECT 1.340 4.655 1.660 12.655 ;
      RECT 1.340 14.235 1.660 22.235 ;
      RECT 1.340 23.065 1.660 31.065 ;
      RECT 1.825 -4.175 2.595 4.290 ;
      RECT 1.825 4.655 2.595 13.120 ;
      RECT 1.825 14.235 2.595 22.700 ;
      RECT 1.825 23.065 2.595 31.530 ;
      RECT 2.735 -4.175 3.055 3.825 ;
      RECT 2.735 4.655 3.055 12.655 ;
      RECT 2.735 14.235 3.055 22.235 ;
      RECT 2.735 23.065 3.055 31.065 ;
      RECT 3.195 -4.175 3.515 3.825 ;
      RECT 3.195 4.655 3.515 12.655 ;
      RECT 3.195 14.235 3.515 22.235 ;
      RECT 3.195 23.065 3.515 31.065 ;
      RECT 4.045 -4.175 7.035 4.290 ;
      RECT 4.045 4.655 7.035 13.120 ;
      RECT 4.045 14.235 7.035 22.700 ;
      RECT 4.045 23.065 7.035 31.530 ;
      RECT 7.590 -4.175 7.910 3.825 ;
      RECT 7.590 4.655 7.910 12.655 ;
      RECT 7.590 14.235 7.910 22.235 ;
      RECT 7.590 23.065 7.910 31.065 ;
      RECT 8.075 -4.175 8.845 4.290 ;
      RECT 8.075 4.655 8.845 13.120 ;
      RECT 8.075 14.235 8.845 22.700 ;
      RECT 8.075 23.065 8.845 31.530 ;
      RECT 8.985 -4.175 9.305 3.825 ;
      RECT 8.985 4.655 9.305 12.655 ;
      RECT 8.985 14.235 9.305 22.235 ;
      RECT 8.985 23.065 9.305 31.065 ;
      RECT 9.445 -4.175 9.765 3.825 ;
      RECT 9.445 4.655 9.765 12.655 ;
      RECT 9.445 14.235 9.765 22.235 ;
      RECT 9.445 23.065 9.765 31.065 ;
      RECT 10.295 -4.175 13.285 4.290 ;
      RECT 10.295 4.655 13.285 13.120 ;
      RECT 10.295 14.235 13.285 22.700 ;
      RECT 10.295 23.065 13.285 31.530 ;
      RECT 13.840 -4.175 14.160 3.825 ;
      RECT 13.840 4.655 14.160 12.655 ;
      RECT 13.840 14.235 14.160 22.235 ;
      RECT 13.840 23.065 14.160 31.065 ;
      RECT 14.325 -4.175 15.095 4.290 ;
      RECT 14.325 4.655 15.095 13.120 ;
      RECT 14.325 14.235 15.095 22.700 ;
      RECT 14.325 23.065 15.095 31.530 ;
      RECT 15.235 -4.175 15.555 3.825 ;
      RECT 15.235 4.655 15.555 12.655 ;
      RECT 15.235 14.235 15.555 22.235 ;
      RECT 15.235 23.065 15.555 31.065 ;
      RECT 15.695 -4.175 16.015 3.825 ;
      RECT 15.695 4.655 16.015 12.655 ;
      RECT 15.695 14.235 16.015 22.235 ;
      RECT 15.695 23.065 16.015 31.065 ;
      RECT 16.545 -4.175 19.535 4.290 ;
      RECT 16.545 4.655 19.535 13.120 ;
      RECT 16.545 14.235 19.535 22.700 ;
      RECT 16.545 23.065 19.535 31.530 ;
      RECT 20.090 -4.175 20.410 3.825 ;
      RECT 20.090 4.655 20.410 12.655 ;
      RECT 20.090 14.235 20.410 22.235 ;
      RECT 20.090 23.065 20.410 31.065 ;
      RECT 20.575 -4.175 21.345 4.290 ;
      RECT 20.575 4.655 21.345 13.120 ;
      RECT 20.575 14.235 21.345 22.700 ;
      RECT 20.575 23.065 21.345 31.530 ;
      RECT 21.485 -4.175 21.805 3.825 ;
      RECT 21.485 4.655 21.805 12.655 ;
      RECT 21.485 14.235 21.805 22.235 ;
      RECT 21.485 23.065 21.805 31.065 ;
      RECT 21.945 -4.175 22.265 3.825 ;
      RECT 21.945 4.655 22.265 12.655 ;
      RECT 21.945 14.235 22.265 22.235 ;
      RECT 21.945 23.065 22.265 31.065 ;
      RECT 22.795 -4.175 25.785 4.290 ;
      RECT 22.795 4.655 25.785 13.120 ;
      RECT 22.795 14.235 25.785 22.700 ;
      RECT 22.795 23.065 25.785 31.530 ;
      RECT 26.340 -4.175 26.660 3.825 ;
      RECT 26.340 4.655 26.660 12.655 ;
      RECT 26.340 14.235 26.660 22.235 ;
      RECT 26.340 23.065 26.660 31.065 ;
      RECT 26.825 -4.175 27.595 4.290 ;
      RECT 26.825 4.655 27.595 13.120 ;
      RECT 26.825 14.235 27.595 22.700 ;
      RECT 26.825 23.065 27.595 31.530 ;
      RECT 27.735 -4.175 28.055 3.825 ;
      RECT 27.735 4.655 28.055 12.655 ;
      RECT 27.735 14.235 28.055 22.235 ;
      RECT 27.735 23.065 28.055 31.065 ;
      RECT 28.195 -4.175 28.515 3.825 ;
      RECT 28.195 4.655 28.515 12.655 ;
      RECT 28.195 14.235 28.515 22.235 ;
      RECT 28.195 23.065 28.515 31.065 ;
      RECT 29.045 -4.175 32.035 4.290 ;
      RECT 29.045 4.655 32.035 13.120 ;
      RECT 29.045 14.235 32.035 22.700 ;
      RECT 29.045 23.065 32.035 31.530 ;
      RECT 29.125 31.780 60.000 32.280 ;
      RECT 32.590 -4.175 32.910 3.825 ;
      RECT 32.590 4.655 32.910 12.655 ;
      RECT 32.590 14.235 32.910 22.235 ;
      RECT 32.590 23.065 32.910 31.065 ;
      RECT 33.075 -4.175 33.845 4.290 ;
      RECT 33.075 4.655 33.845 13.120 ;
      RECT 33.075 14.235 33.845 22.700 ;
      RECT 33.075 23.065 33.845 31.530 ;
      RECT 33.985 -4.175 34.305 3.825 ;
      RECT 33.985 4.655 34.305 12.655 ;
      RECT 33.985 14.235 34.305 22.235 ;
      RECT 33.985 23.065 34.305 31.065 ;
      RECT 34.445 -4.175 34.765 3.825 ;
      RECT 34.445 4.655 34.765 12.655 ;
      RECT 34.445 14.235 34.765 22.235 ;
      RECT 34.445 23.065 34.765 31.065 ;
      RECT 35.295 -4.175 38.285 4.290 ;
      RECT 35.295 4.655 38.285 13.120 ;
      RECT 35.295 14.235 38.285 22.700 ;
      RECT 35.295 23.065 38.285 31.530 ;
      RECT 38.840 -4.175 39.160 3.825 ;
      RECT 38.840 4.655 39.160 12.655 ;
      RECT 38.840 14.235 39.160 22.235 ;
      RECT 38.840 23.065 39.160 31.065 ;
      RECT 39.325 -4.175 40.095 4.290 ;
      RECT 39.325 4.655 40.095 13.120 ;
      RECT 39.325 14.235 40.095 22.700 ;
      RECT 39.325 23.065 40.095 31.530 ;
      RECT 40.235 -4.175 40.555 3.825 ;
      RECT 40.235 4.655 40.555 12.655 ;
      RECT 40.235 14.235 40.555 22.235 ;
      RECT 40.235 23.065 40.555 31.065 ;
      RECT 40.695 -4.175 41.015 3.825 ;
      RECT 40.695 4.655 41.015 12.655 ;
      RECT 40.695 14.235 41.015 22.235 ;
      RECT 40.695 23.065 41.015 31.065 ;
      RECT 41.545 -4.175 44.535 4.290 ;
      RECT 41.545 4.655 44.535 13.120 ;
      RECT 41.545 14.235 44.535 22.700 ;
      RECT 41.545 23.065 44.535 31.530 ;
      RECT 45.090 -4.175 45.410 3.825 ;
      RECT 45.090 4.655 45.410 12.655 ;
      RECT 45.090 14.235 45.410 22.235 ;
      RECT 45.090 23.065 45.410 31.065 ;
      RECT 45.575 -4.175 46.345 4.290 ;
      RECT 45.575 4.655 46.345 13.120 ;
      RECT 45.575 14.235 46.345 22.700 ;
      RECT 45.575 23.065 46.345 31.530 ;
      RECT 46.485 -4.175 46.805 3.825 ;
      RECT 46.485 4.655 46.805 12.655 ;
      RECT 46.485 14.235 46.805 22.235 ;
      RECT 46.485 23.065 46.805 31.065 ;
      RECT 46.945 -4.175 47.265 3.825 ;
      RECT 46.945 4.655 47.265 12.655 ;
      RECT 46.945 14.235 47.265 22.235 ;
      RECT 46.945 23.065 47.265 31.065 ;
      RECT 47.795 -4.175 50.785 4.290 ;
      RECT 47.795 4.655 50.785 13.120 ;
      RECT 47.795 14.235 50.785 22.700 ;
      RECT 47.795 23.065 50.785 31.530 ;
      RECT 51.340 -4.175 51.660 3.825 ;
      RECT 51.340 4.655 51.660 12.655 ;
      RECT 51.340 14.235 51.660 22.235 ;
      RECT 51.340 23.065 51.660 31.065 ;
      RECT 51.825 -4.175 52.595 4.290 ;
      RECT 51.825 4.655 52.595 13.120 ;
      RECT 51.825 14.235 52.595 22.700 ;
      RECT 51.825 23.065 52.595 31.530 ;
      RECT 52.735 -4.175 53.055 3.825 ;
      RECT 52.735 4.655 53.055 12.655 ;
      RECT 52.735 14.235 53.055 22.235 ;
      RECT 52.735 23.065 53.055 31.065 ;
      RECT 53.195 -4.175 53.515 3.825 ;
      RECT 53.195 4.655 53.515 12.655 ;
      RECT 53.195 14.235 53.515 22.235 ;
      RECT 53.195 23.065 53.515 31.065 ;
      RECT 54.045 -4.175 57.035 4.290 ;
      RECT 54.045 4.655 57.035 13.120 ;
      RECT 54.045 14.235 57.035 22.700 ;
      RECT 54.045 23.065 57.035 31.530 ;
      RECT 57.590 -4.175 57.910 3.825 ;
      RECT 57.590 4.655 57.910 12.655 ;
      RECT 57.590 14.235 57.910 22.235 ;
      RECT 57.590 23.065 57.910 31.065 ;
      RECT 58.075 -4.175 58.845 4.290 ;
      RECT 58.075 4.655 58.845 13.120 ;
      RECT 58.075 14.235 58.845 22.700 ;
      RECT 58.075 23.065 58.845 31.530 ;
      RECT 58.985 -4.175 59.305 3.825 ;
      RECT 58.985 4.655 59.305 12.655 ;
      RECT 58.985 14.235 59.305 22.235 ;
      RECT 58.985 23.065 59.305 31.065 ;
      RECT 59.500 -4.540 60.000 31.780 ;
    LAYER met2 ;
      RECT -14.150 4.745 -14.035 5.005 ;
      RECT -14.150 14.325 -14.035 14.585 ;
      RECT -14.035 4.735 -13.665 5.015 ;
      RECT -14.035 14.315 -13.665 14.595 ;
      RECT -13.665 4.745 50.785 5.005 ;
      RECT -13.665 14.325 50.785 14.585 ;
      RECT -12.850 5.165 -12.735 5.425 ;
      RECT -12.850 14.745 -12.735 15.005 ;
      RECT -12.735 5.155 -12.365 5.435 ;
      RECT -12.735 14.735 -12.365 15.015 ;
      RECT -12.365 5.165 52.595 5.425 ;
      RECT -12.365 14.745 52.595 15.005 ;
      RECT -11.550 5.585 -11.435 5.845 ;
      RECT -11.550 15.165 -11.435 15.425 ;
      RECT -11.435 5.575 -11.065 5.855 ;
      RECT -11.435 15.155 -11.065 15.435 ;
      RECT -11.065 5.585 39.160 5.845 ;
      RECT -11.065 15.165 39.160 15.425 ;
      RECT -10.250 6.005 -10.135 6.265 ;
      RECT -10.250 15.585 -10.135 15.845 ;
      RECT -10.135 5.995 -9.765 6.275 ;
      RECT -10.135 15.575 -9.765 15.855 ;
      RECT -9.765 6.005 45.410 6.265 ;
      RECT -9.765 15.585 51.660 15.845 ;
      RECT -8.950 6.425 -8.835 6.685 ;
      RECT -8.950 16.005 -8.835 16.265 ;
      RECT -8.835 6.415 -8.465 6.695 ;
      RECT -8.835 15.995 -8.465 16.275 ;
      RECT -8.465 6.425 51.660 6.685 ;
      RECT -8.465 16.005 45.410 16.265 ;
      RECT -7.650 6.845 -7.535 7.105 ;
      RECT -7.650 16.425 -7.535 16.685 ;
      RECT -7.535 6.835 -7.165 7.115 ;
      RECT -7.535 16.415 -7.165 16.695 ;
      RECT -7.165 6.845 40.555 7.105 ;
      RECT -7.165 16.425 40.555 16.685 ;
      RECT -6.350 7.265 -6.235 7.525 ;
      RECT -6.350 16.845 -6.235 17.105 ;
      RECT -6.235 7.255 -5.865 7.535 ;
      RECT -6.235 16.835 -5.865 17.115 ;
      RECT -5.865 7.265 46.805 7.525 ;
      RECT -5.865 16.845 53.055 17.105 ;
      RECT -5.050 7.685 -4.935 7.945 ;
      RECT -5.050 17.265 -4.935 17.525 ;
      RECT -4.935 7.675 -4.565 7.955 ;
      RECT -4.935 17.255 -4.565 17.535 ;
      RECT -4.565 7.685 53.055 7.945 ;
      RECT -4.565 17.265 46.805 17.525 ;
      RECT -3.750 -4.085 59.305 -3.825 ;
      RECT -3.750 8.105 59.305 8.365 ;
      RECT -3.750 17.685 59.305 17.945 ;
      RECT -3.750 23.155 59.305 23.415 ;
    LAYER met3 ;
      RECT -14.150 4.710 -13.550 14.020 ;
      RECT -12.850 5.130 -12.250 14.440 ;
      RECT -11.550 5.550 -10.950 14.860 ;
      RECT -10.250 5.970 -9.650 15.280 ;
      RECT -8.950 6.390 -8.350 15.700 ;
      RECT -7.650 6.810 -7.050 16.120 ;
      RECT -6.350 7.230 -5.750 16.540 ;
      RECT -5.050 7.650 -4.450 16.960 ;
  END
END bg_core_mirror

END LIBRARY
