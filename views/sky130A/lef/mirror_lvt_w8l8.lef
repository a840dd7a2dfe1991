VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_lvt_w8l8
  CLASS BLOCK ;
  FOREIGN mirror_lvt_w8l8 ;
  ORIGIN 8.940 5.220 ;
  SIZE 58.310 BY 37.680 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -6.340 14.860 -5.740 15.460 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -7.640 14.440 -7.040 15.040 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -8.940 14.020 -8.340 14.620 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 21.075 31.780 23.075 32.280 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT -5.040 -5.040 49.190 -4.540 ;
      RECT -5.040 -4.540 -4.540 13.370 ;
      RECT -5.040 13.370 48.690 13.870 ;
      RECT -5.040 13.870 -4.540 31.780 ;
      RECT -5.040 31.780 48.690 32.280 ;
      RECT -4.225 -4.080 -4.055 3.730 ;
      RECT -4.225 4.750 -4.055 12.560 ;
      RECT -4.225 14.330 -4.055 22.140 ;
      RECT -4.225 23.160 -4.055 30.970 ;
      RECT -1.495 3.980 1.495 4.310 ;
      RECT -1.495 12.810 1.495 13.140 ;
      RECT -1.495 22.390 1.495 22.720 ;
      RECT -1.495 31.220 1.495 31.550 ;
      RECT 4.055 -4.080 4.225 3.730 ;
      RECT 4.055 4.750 4.225 12.560 ;
      RECT 4.055 14.330 4.225 22.140 ;
      RECT 4.055 23.160 4.225 30.970 ;
      RECT 4.605 -4.080 4.775 3.730 ;
      RECT 4.605 4.750 4.775 12.560 ;
      RECT 4.605 14.330 4.775 22.140 ;
      RECT 4.605 23.160 4.775 30.970 ;
      RECT 7.335 3.980 10.325 4.310 ;
      RECT 7.335 12.810 10.325 13.140 ;
      RECT 7.335 22.390 10.325 22.720 ;
      RECT 7.335 31.220 10.325 31.550 ;
      RECT 12.885 -4.080 13.055 3.730 ;
      RECT 12.885 4.750 13.055 12.560 ;
      RECT 12.885 14.330 13.055 22.140 ;
      RECT 12.885 23.160 13.055 30.970 ;
      RECT 13.435 -4.080 13.605 3.730 ;
      RECT 13.435 4.750 13.605 12.560 ;
      RECT 13.435 14.330 13.605 22.140 ;
      RECT 13.435 23.160 13.605 30.970 ;
      RECT 16.165 3.980 19.155 4.310 ;
      RECT 16.165 12.810 19.155 13.140 ;
      RECT 16.165 22.390 19.155 22.720 ;
      RECT 16.165 31.220 19.155 31.550 ;
      RECT 21.715 -4.080 21.885 3.730 ;
      RECT 21.715 4.750 21.885 12.560 ;
      RECT 21.715 14.330 21.885 22.140 ;
      RECT 21.715 23.160 21.885 30.970 ;
      RECT 22.265 -4.080 22.435 3.730 ;
      RECT 22.265 4.750 22.435 12.560 ;
      RECT 22.265 14.330 22.435 22.140 ;
      RECT 22.265 23.160 22.435 30.970 ;
      RECT 24.995 3.980 27.985 4.310 ;
      RECT 24.995 12.810 27.985 13.140 ;
      RECT 24.995 22.390 27.985 22.720 ;
      RECT 24.995 31.220 27.985 31.550 ;
      RECT 30.545 -4.080 30.715 3.730 ;
      RECT 30.545 4.750 30.715 12.560 ;
      RECT 30.545 14.330 30.715 22.140 ;
      RECT 30.545 23.160 30.715 30.970 ;
      RECT 31.095 -4.080 31.265 3.730 ;
      RECT 31.095 4.750 31.265 12.560 ;
      RECT 31.095 14.330 31.265 22.140 ;
      RECT 31.095 23.160 31.265 30.970 ;
      RECT 33.825 3.980 36.815 4.310 ;
      RECT 33.825 12.810 36.815 13.140 ;
      RECT 33.825 22.390 36.815 22.720 ;
      RECT 33.825 31.220 36.815 31.550 ;
      RECT 39.375 -4.080 39.545 3.730 ;
      RECT 39.375 4.750 39.545 12.560 ;
      RECT 39.375 14.330 39.545 22.140 ;
      RECT 39.375 23.160 39.545 30.970 ;
      RECT 39.925 -4.080 40.095 3.730 ;
      RECT 39.925 4.750 40.095 12.560 ;
      RECT 39.925 14.330 40.095 22.140 ;
      RECT 39.925 23.160 40.095 30.970 ;
      RECT 42.655 3.980 45.645 4.310 ;
      RECT 42.655 12.810 45.645 13.140 ;
      RECT 42.655 22.390 45.645 22.720 ;
      RECT 42.655 31.220 45.645 31.550 ;
      RECT 48.205 -4.080 48.375 3.730 ;
      RECT 48.205 4.750 48.375 12.560 ;
      RECT 48.205 14.330 48.375 22.140 ;
      RECT 48.205 23.160 48.375 30.970 ;
      RECT 48.690 -4.540 49.190 32.280 ;
    LAYER met1 ;
      RECT -5.040 -5.040 49.190 -4.540 ;
      RECT -5.040 -4.540 -4.540 13.370 ;
      RECT -5.040 13.370 48.690 13.870 ;
      RECT -5.040 13.870 -4.540 32.280 ;
      RECT -4.540 31.780 21.075 32.280 ;
      RECT -4.345 -4.175 -4.025 3.825 ;
      RECT -4.345 4.655 -4.025 12.655 ;
      RECT -4.345 14.235 -4.025 22.235 ;
      RECT -4.345 23.065 -4.025 31.065 ;
      RECT -1.495 -4.175 1.495 4.290 ;
      RECT -1.495 4.655 1.495 13.120 ;
      RECT -1.495 14.235 1.495 22.700 ;
      RECT -1.495 23.065 1.495 31.530 ;
      RECT 4.025 -4.175 4.345 3.825 ;
      RECT 4.025 4.655 4.345 12.655 ;
      RECT 4.025 14.235 4.345 22.235 ;
      RECT 4.025 23.065 4.345 31.065 ;
      RECT 4.485 -4.175 4.805 3.825 ;
      RECT 4.485 4.655 4.805 12.655 ;
      RECT 4.485 14.235 4.805 22.235 ;
      RECT 4.485 23.065 4.805 31.065 ;
      RECT 7.335 -4.175 10.325 4.290 ;
      RECT 7.335 4.655 10.325 13.120 ;
      RECT 7.335 14.235 10.325 22.700 ;
      RECT 7.335 23.065 10.325 31.530 ;
      RECT 12.855 -4.175 13.175 3.825 ;
      RECT 12.855 4.655 13.175 12.655 ;
      RECT 12.855 14.235 13.175 22.235 ;
      RECT 12.855 23.065 13.175 31.065 ;
      RECT 13.315 -4.175 13.635 3.825 ;
      RECT 13.315 4.655 13.635 12.655 ;
      RECT 13.315 14.235 13.635 22.235 ;
      RECT 13.315 23.065 13.635 31.065 ;
      RECT 16.165 -4.175 19.155 4.290 ;
      RECT 16.165 4.655 19.155 13.120 ;
      RECT 16.165 14.235 19.155 22.700 ;
      RECT 16.165 23.065 19.155 31.530 ;
      RECT 21.685 -4.175 22.005 3.825 ;
      RECT 21.685 4.655 22.005 12.655 ;
      RECT 21.685 14.235 22.005 22.235 ;
      RECT 21.685 23.065 22.005 31.065 ;
      RECT 22.145 -4.175 22.465 3.825 ;
      RECT 22.145 4.655 22.465 12.655 ;
      RECT 22.145 14.235 22.465 22.235 ;
      RECT 22.145 23.065 22.465 31.065 ;
      RECT 23.075 31.780 49.190 32.280 ;
      RECT 24.995 -4.175 27.985 4.290 ;
      RECT 24.995 4.655 27.985 13.120 ;
      RECT 24.995 14.235 27.985 22.700 ;
      RECT 24.995 23.065 27.985 31.530 ;
      RECT 30.515 -4.175 30.835 3.825 ;
      RECT 30.515 4.655 30.835 12.655 ;
      RECT 30.515 14.235 30.835 22.235 ;
      RECT 30.515 23.065 30.835 31.065 ;
      RECT 30.975 -4.175 31.295 3.825 ;
      RECT 30.975 4.655 31.295 12.655 ;
      RECT 30.975 14.235 31.295 22.235 ;
      RECT 30.975 23.065 31.295 31.065 ;
      RECT 33.825 -4.175 36.815 4.290 ;
      RECT 33.825 4.655 36.815 13.120 ;
      RECT 33.825 14.235 36.815 22.700 ;
      RECT 33.825 23.065 36.815 31.530 ;
      RECT 39.345 -4.175 39.665 3.825 ;
      RECT 39.345 4.655 39.665 12.655 ;
      RECT 39.345 14.235 39.665 22.235 ;
      RECT 39.345 23.065 39.665 31.065 ;
      RECT 39.805 -4.175 40.125 3.825 ;
      RECT 39.805 4.655 40.125 12.655 ;
      RECT 39.805 14.235 40.125 22.235 ;
      RECT 39.805 23.065 40.125 31.065 ;
      RECT 42.655 -4.175 45.645 4.290 ;
      RECT 42.655 4.655 45.645 13.120 ;
      RECT 42.655 14.235 45.645 22.700 ;
      RECT 42.655 23.065 45.645 31.530 ;
      RECT 48.175 -4.175 48.495 3.825 ;
      RECT 48.175 4.655 48.495 12.655 ;
      RECT 48.175 14.235 48.495 22.235 ;
      RECT 48.175 23.065 48.495 31.065 ;
      RECT 48.690 -4.540 49.190 31.780 ;
    LAYER met2 ;
      RECT -8.940 4.745 -8.825 5.005 ;
      RECT -8.940 14.325 -8.825 14.585 ;
      RECT -8.825 4.735 -8.455 5.015 ;
      RECT -8.825 14.315 -8.455 14.595 ;
      RECT -8.455 4.745 36.815 5.005 ;
      RECT -8.455 14.325 36.815 14.585 ;
      RECT -7.640 5.165 -7.525 5.425 ;
      RECT -7.640 14.745 -7.525 15.005 ;
      RECT -7.525 5.155 -7.155 5.435 ;
      RECT -7.525 14.735 -7.155 15.015 ;
      RECT -7.155 5.165 39.665 5.425 ;
      RECT -7.155 14.745 30.835 15.005 ;
      RECT -6.340 5.585 -6.225 5.845 ;
      RECT -6.340 15.165 -6.225 15.425 ;
      RECT -6.225 5.575 -5.855 5.855 ;
      RECT -6.225 15.155 -5.855 15.435 ;
      RECT -5.855 5.585 30.835 5.845 ;
      RECT -5.855 15.165 39.665 15.425 ;
      RECT -5.040 -4.085 48.495 -3.825 ;
      RECT -5.040 6.005 48.495 6.265 ;
      RECT -5.040 15.585 48.495 15.845 ;
      RECT -5.040 23.155 48.495 23.415 ;
    LAYER met3 ;
      RECT -8.940 4.710 -8.340 14.020 ;
      RECT -7.640 5.130 -7.040 14.440 ;
      RECT -6.340 5.550 -5.740 14.860 ;
  END
END mirror_lvt_w8l8

END LIBRARY
