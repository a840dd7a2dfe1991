VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ota_pair
  CLASS BLOCK ;
  FOREIGN ota_pair ;
  ORIGIN 10.240 3.220 ;
  SIZE 77.270 BY 30.590 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -6.340 18.250 -5.740 18.850 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -7.640 17.790 -7.040 18.390 ;
    END
  END DB
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -8.940 17.330 -8.340 17.930 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -10.240 16.870 -9.640 17.470 ;
    END
  END INN
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 29.905 26.690 31.905 27.190 ;
    END
  END S
  OBS
    LAYER li1 ;
      RECT -5.040 -3.040 66.850 -2.540 ;
      RECT -5.040 -2.540 -4.540 26.690 ;
      RECT -5.040 26.690 66.350 27.190 ;
      RECT -4.225 -2.060 -4.055 1.710 ;
      RECT -4.225 2.770 -4.055 6.540 ;
      RECT -4.225 7.600 -4.055 11.370 ;
      RECT -4.225 12.430 -4.055 16.200 ;
      RECT -4.225 17.260 -4.055 21.030 ;
      RECT -4.225 22.090 -4.055 25.860 ;
      RECT -1.495 1.980 1.495 2.310 ;
      RECT -1.495 6.810 1.495 7.140 ;
      RECT -1.495 11.640 1.495 11.970 ;
      RECT -1.495 16.470 1.495 16.800 ;
      RECT -1.495 21.300 1.495 21.630 ;
      RECT -1.495 26.130 1.495 26.460 ;
      RECT 4.055 -2.060 4.225 1.710 ;
      RECT 4.055 2.770 4.225 6.540 ;
      RECT 4.055 7.600 4.225 11.370 ;
      RECT 4.055 12.430 4.225 16.200 ;
      RECT 4.055 17.260 4.225 21.030 ;
      RECT 4.055 22.090 4.225 25.860 ;
      RECT 4.605 -2.060 4.775 1.710 ;
      RECT 4.605 2.770 4.775 6.540 ;
      RECT 4.605 7.600 4.775 11.370 ;
      RECT 4.605 12.430 4.775 16.200 ;
      RECT 4.605 17.260 4.775 21.030 ;
      RECT 4.605 22.090 4.775 25.860 ;
      RECT 7.335 1.980 10.325 2.310 ;
      RECT 7.335 6.810 10.325 7.140 ;
      RECT 7.335 11.640 10.325 11.970 ;
      RECT 7.335 16.470 10.325 16.800 ;
      RECT 7.335 21.300 10.325 21.630 ;
      RECT 7.335 26.130 10.325 26.460 ;
      RECT 12.885 -2.060 13.055 1.710 ;
      RECT 12.885 2.770 13.055 6.540 ;
      RECT 12.885 7.600 13.055 11.370 ;
      RECT 12.885 12.430 13.055 16.200 ;
      RECT 12.885 17.260 13.055 21.030 ;
      RECT 12.885 22.090 13.055 25.860 ;
      RECT 13.435 -2.060 13.605 1.710 ;
      RECT 13.435 2.770 13.605 6.540 ;
      RECT 13.435 7.600 13.605 11.370 ;
      RECT 13.435 12.430 13.605 16.200 ;
      RECT 13.435 17.260 13.605 21.030 ;
      RECT 13.435 22.090 13.605 25.860 ;
      RECT 16.165 1.980 19.155 2.310 ;
      RECT 16.165 6.810 19.155 7.140 ;
      RECT 16.165 11.640 19.155 11.970 ;
      RECT 16.165 16.470 19.155 16.800 ;
      RECT 16.165 21.300 19.155 21.630 ;
      RECT 16.165 26.130 19.155 26.460 ;
      RECT 21.715 -2.060 21.885 1.710 ;
      RECT 21.715 2.770 21.885 6.540 ;
      RECT 21.715 7.600 21.885 11.370 ;
      RECT 21.715 12.430 21.885 16.200 ;
      RECT 21.715 17.260 21.885 21.030 ;
      RECT 21.715 22.090 21.885 25.860 ;
      RECT 22.265 -2.060 22.435 1.710 ;
      RECT 22.265 2.770 22.435 6.540 ;
      RECT 22.265 7.600 22.435 11.370 ;
      RECT 22.265 12.430 22.435 16.200 ;
      RECT 22.265 17.260 22.435 21.030 ;
      RECT 22.265 22.090 22.435 25.860 ;
      RECT 24.995 1.980 27.985 2.310 ;
      RECT 24.995 6.810 27.985 7.140 ;
      RECT 24.995 11.640 27.985 11.970 ;
      RECT 24.995 16.470 27.985 16.800 ;
      RECT 24.995 21.300 27.985 21.630 ;
      RECT 24.995 26.130 27.985 26.460 ;
      RECT 30.545 -2.060 30.715 1.710 ;
      RECT 30.545 2.770 30.715 6.540 ;
      RECT 30.545 7.600 30.715 11.370 ;
      RECT 30.545 12.430 30.715 16.200 ;
      RECT 30.545 17.260 30.715 21.030 ;
      RECT 30.545 22.090 30.715 25.860 ;
      RECT 31.095 -2.060 31.265 1.710 ;
      RECT 31.095 2.770 31.265 6.540 ;
      RECT 31.095 7.600 31.265 11.370 ;
      RECT 31.095 12.430 31.265 16.200 ;
      RECT 31.095 17.260 31.265 21.030 ;
      RECT 31.095 22.090 31.265 25.860 ;
      RECT 33.825 1.980 36.815 2.310 ;
      RECT 33.825 6.810 36.815 7.140 ;
      RECT 33.825 11.640 36.815 11.970 ;
      RECT 33.825 16.470 36.815 16.800 ;
      RECT 33.825 21.300 36.815 21.630 ;
      RECT 33.825 26.130 36.815 26.460 ;
      RECT 39.375 -2.060 39.545 1.710 ;
      RECT 39.375 2.770 39.545 6.540 ;
      RECT 39.375 7.600 39.545 11.370 ;
      RECT 39.375 12.430 39.545 16.200 ;
      RECT 39.375 17.260 39.545 21.030 ;
      RECT 39.375 22.090 39.545 25.860 ;
      RECT 39.925 -2.060 40.095 1.710 ;
      RECT 39.925 2.770 40.095 6.540 ;
      RECT 39.925 7.600 40.095 11.370 ;
      RECT 39.925 12.430 40.095 16.200 ;
      RECT 39.925 17.260 40.095 21.030 ;
      RECT 39.925 22.090 40.095 25.860 ;
      RECT 42.655 1.980 45.645 2.310 ;
      RECT 42.655 6.810 45.645 7.140 ;
      RECT 42.655 11.640 45.645 11.970 ;
      RECT 42.655 16.470 45.645 16.800 ;
      RECT 42.655 21.300 45.645 21.630 ;
      RECT 42.655 26.130 45.645 26.460 ;
      RECT 48.205 -2.060 48.375 1.710 ;
      RECT 48.205 2.770 48.375 6.540 ;
      RECT 48.205 7.600 48.375 11.370 ;
      RECT 48.205 12.430 48.375 16.200 ;
      RECT 48.205 17.260 48.375 21.030 ;
      RECT 48.205 22.090 48.375 25.860 ;
      RECT 48.755 -2.060 48.925 1.710 ;
      RECT 48.755 2.770 48.925 6.540 ;
      RECT 48.755 7.600 48.925 11.370 ;
      RECT 48.755 12.430 48.925 16.200 ;
      RECT 48.755 17.260 48.925 21.030 ;
      RECT 48.755 22.090 48.925 25.860 ;
      RECT 51.485 1.980 54.475 2.310 ;
      RECT 51.485 6.810 54.475 7.140 ;
      RECT 51.485 11.640 54.475 11.970 ;
      RECT 51.485 16.470 54.475 16.800 ;
      RECT 51.485 21.300 54.475 21.630 ;
      RECT 51.485 26.130 54.475 26.460 ;
      RECT 57.035 -2.060 57.205 1.710 ;
      RECT 57.035 2.770 57.205 6.540 ;
      RECT 57.035 7.600 57.205 11.370 ;
      RECT 57.035 12.430 57.205 16.200 ;
      RECT 57.035 17.260 57.205 21.030 ;
      RECT 57.035 22.090 57.205 25.860 ;
      RECT 57.585 -2.060 57.755 1.710 ;
      RECT 57.585 2.770 57.755 6.540 ;
      RECT 57.585 7.600 57.755 11.370 ;
      RECT 57.585 12.430 57.755 16.200 ;
      RECT 57.585 17.260 57.755 21.030 ;
      RECT 57.585 22.090 57.755 25.860 ;
      RECT 60.315 1.980 63.305 2.310 ;
      RECT 60.315 6.810 63.305 7.140 ;
      RECT 60.315 11.640 63.305 11.970 ;
      RECT 60.315 16.470 63.305 16.800 ;
      RECT 60.315 21.300 63.305 21.630 ;
      RECT 60.315 26.130 63.305 26.460 ;
      RECT 65.865 -2.060 66.035 1.710 ;
      RECT 65.865 2.770 66.035 6.540 ;
      RECT 65.865 7.600 66.035 11.370 ;
      RECT 65.865 12.430 66.035 16.200 ;
      RECT 65.865 17.260 66.035 21.030 ;
      RECT 65.865 22.090 66.035 25.860 ;
      RECT 66.350 -2.540 66.850 27.190 ;
    LAYER met1 ;
      RECT -5.040 -3.040 66.350 -2.540 ;
      RECT -5.040 -2.540 -4.540 27.190 ;
      RECT -4.540 26.690 29.905 27.190 ;
      RECT -4.345 -2.175 -4.025 1.825 ;
      RECT -4.345 2.655 -4.025 6.655 ;
      RECT -4.345 7.485 -4.025 11.485 ;
      RECT -4.345 12.315 -4.025 16.315 ;
      RECT -4.345 17.145 -4.025 21.145 ;
      RECT -4.345 21.975 -4.025 25.975 ;
      RECT -1.495 -2.175 1.495 2.290 ;
      RECT -1.495 2.655 1.495 7.120 ;
      RECT -1.495 7.485 1.495 11.950 ;
      RECT -1.495 12.315 1.495 16.780 ;
      RECT -1.495 17.145 1.495 21.610 ;
      RECT -1.495 21.975 1.495 26.440 ;
      RECT 4.025 -2.175 4.345 1.825 ;
      RECT 4.025 2.655 4.345 6.655 ;
      RECT 4.025 7.485 4.345 11.485 ;
      RECT 4.025 12.315 4.345 16.315 ;
      RECT 4.025 17.145 4.345 21.145 ;
      RECT 4.025 21.975 4.345 25.975 ;
      RECT 4.485 -2.175 4.805 1.825 ;
      RECT 4.485 2.655 4.805 6.655 ;
      RECT 4.485 7.485 4.805 11.485 ;
      RECT 4.485 12.315 4.805 16.315 ;
      RECT 4.485 17.145 4.805 21.145 ;
      RECT 4.485 21.975 4.805 25.975 ;
      RECT 7.335 -2.175 10.325 2.290 ;
      RECT 7.335 2.655 10.325 7.120 ;
      RECT 7.335 7.485 10.325 11.950 ;
      RECT 7.335 12.315 10.325 16.780 ;
      RECT 7.335 17.145 10.325 21.610 ;
      RECT 7.335 21.975 10.325 26.440 ;
      RECT 12.855 -2.175 13.175 1.825 ;
      RECT 12.855 2.655 13.175 6.655 ;
      RECT 12.855 7.485 13.175 11.485 ;
      RECT 12.855 12.315 13.175 16.315 ;
      RECT 12.855 17.145 13.175 21.145 ;
      RECT 12.855 21.975 13.175 25.975 ;
      RECT 13.315 -2.175 13.635 1.825 ;
      RECT 13.315 2.655 13.635 6.655 ;
      RECT 13.315 7.485 13.635 11.485 ;
      RECT 13.315 12.315 13.635 16.315 ;
      RECT 13.315 17.145 13.635 21.145 ;
      RECT 13.315 21.975 13.635 25.975 ;
      RECT 16.165 -2.175 19.155 2.290 ;
      RECT 16.165 2.655 19.155 7.120 ;
      RECT 16.165 7.485 19.155 11.950 ;
      RECT 16.165 12.315 19.155 16.780 ;
      RECT 16.165 17.145 19.155 21.610 ;
      RECT 16.165 21.975 19.155 26.440 ;
      RECT 21.685 -2.175 22.005 1.825 ;
      RECT 21.685 2.655 22.005 6.655 ;
      RECT 21.685 7.485 22.005 11.485 ;
      RECT 21.685 12.315 22.005 16.315 ;
      RECT 21.685 17.145 22.005 21.145 ;
      RECT 21.685 21.975 22.005 25.975 ;
      RECT 22.145 -2.175 22.465 1.825 ;
      RECT 22.145 2.655 22.465 6.655 ;
      RECT 22.145 7.485 22.465 11.485 ;
      RECT 22.145 12.315 22.465 16.315 ;
      RECT 22.145 17.145 22.465 21.145 ;
      RECT 22.145 21.975 22.465 25.975 ;
      RECT 24.995 -2.175 27.985 2.290 ;
      RECT 24.995 2.655 27.985 7.120 ;
      RECT 24.995 7.485 27.985 11.950 ;
      RECT 24.995 12.315 27.985 16.780 ;
      RECT 24.995 17.145 27.985 21.610 ;
      RECT 24.995 21.975 27.985 26.440 ;
      RECT 30.515 -2.175 30.835 1.825 ;
      RECT 30.515 2.655 30.835 6.655 ;
      RECT 30.515 7.485 30.835 11.485 ;
      RECT 30.515 12.315 30.835 16.315 ;
      RECT 30.515 17.145 30.835 21.145 ;
      RECT 30.515 21.975 30.835 25.975 ;
      RECT 30.975 -2.175 31.295 1.825 ;
      RECT 30.975 2.655 31.295 6.655 ;
      RECT 30.975 7.485 31.295 11.485 ;
      RECT 30.975 12.315 31.295 16.315 ;
      RECT 30.975 17.145 31.295 21.145 ;
      RECT 30.975 21.975 31.295 25.975 ;
      RECT 31.905 26.690 66.350 27.190 ;
      RECT 33.825 -2.175 36.815 2.290 ;
      RECT 33.825 2.655 36.815 7.120 ;
      RECT 33.825 7.485 36.815 11.950 ;
      RECT 33.825 12.315 36.815 16.780 ;
      RECT 33.825 17.145 36.815 21.610 ;
      RECT 33.825 21.975 36.815 26.440 ;
      RECT 39.345 -2.175 39.665 1.825 ;
      RECT 39.345 2.655 39.665 6.655 ;
      RECT 39.345 7.485 39.665 11.485 ;
      RECT 39.345 12.315 39.665 16.315 ;
      RECT 39.345 17.145 39.665 21.145 ;
      RECT 39.345 21.975 39.665 25.975 ;
      RECT 39.805 -2.175 40.125 1.825 ;
      RECT 39.805 2.655 40.125 6.655 ;
      RECT 39.805 7.485 40.125 11.485 ;
      RECT 39.805 12.315 40.125 16.315 ;
      RECT 39.805 17.145 40.125 21.145 ;
      RECT 39.805 21.975 40.125 25.975 ;
      RECT 42.655 -2.175 45.645 2.290 ;
      RECT 42.655 2.655 45.645 7.120 ;
      RECT 42.655 7.485 45.645 11.950 ;
      RECT 42.655 12.315 45.645 16.780 ;
      RECT 42.655 17.145 45.645 21.610 ;
      RECT 42.655 21.975 45.645 26.440 ;
      RECT 48.175 -2.175 48.495 1.825 ;
      RECT 48.175 2.655 48.495 6.655 ;
      RECT 48.175 7.485 48.495 11.485 ;
      RECT 48.175 12.315 48.495 16.315 ;
      RECT 48.175 17.145 48.495 21.145 ;
      RECT 48.175 21.975 48.495 25.975 ;
      RECT 48.635 -2.175 48.955 1.825 ;
      RECT 48.635 2.655 48.955 6.655 ;
      RECT 48.635 7.485 48.955 11.485 ;
      RECT 48.635 12.315 48.955 16.315 ;
      RECT 48.635 17.145 48.955 21.145 ;
      RECT 48.635 21.975 48.955 25.975 ;
      RECT 51.485 -2.175 54.475 2.290 ;
      RECT 51.485 2.655 54.475 7.120 ;
      RECT 51.485 7.485 54.475 11.950 ;
      RECT 51.485 12.315 54.475 16.780 ;
      RECT 51.485 17.145 54.475 21.610 ;
      RECT 51.485 21.975 54.475 26.440 ;
      RECT 57.005 -2.175 57.325 1.825 ;
      RECT 57.005 2.655 57.325 6.655 ;
      RECT 57.005 7.485 57.325 11.485 ;
      RECT 57.005 12.315 57.325 16.315 ;
      RECT 57.005 17.145 57.325 21.145 ;
      RECT 57.005 21.975 57.325 25.975 ;
      RECT 57.465 -2.175 57.785 1.825 ;
      RECT 57.465 2.655 57.785 6.655 ;
      RECT 57.465 7.485 57.785 11.485 ;
      RECT 57.465 12.315 57.785 16.315 ;
      RECT 57.465 17.145 57.785 21.145 ;
      RECT 57.465 21.975 57.785 25.975 ;
      RECT 60.315 -2.175 63.305 2.290 ;
      RECT 60.315 2.655 63.305 7.120 ;
      RECT 60.315 7.485 63.305 11.950 ;
      RECT 60.315 12.315 63.305 16.780 ;
      RECT 60.315 17.145 63.305 21.610 ;
      RECT 60.315 21.975 63.305 26.440 ;
      RECT 65.835 -2.175 66.155 1.825 ;
      RECT 65.835 2.655 66.155 6.655 ;
      RECT 65.835 7.485 66.155 11.485 ;
      RECT 65.835 12.315 66.155 16.315 ;
      RECT 65.835 17.145 66.155 21.145 ;
      RECT 65.835 21.975 66.155 25.975 ;
      RECT 66.350 -3.040 66.850 27.190 ;
    LAYER met2 ;
      RECT -10.240 2.685 -10.125 2.945 ;
      RECT -10.240 7.515 -10.125 7.775 ;
      RECT -10.240 12.345 -10.125 12.605 ;
      RECT -10.240 17.175 -10.125 17.435 ;
      RECT -10.125 2.675 -9.755 2.955 ;
      RECT -10.125 7.505 -9.755 7.785 ;
      RECT -10.125 12.335 -9.755 12.615 ;
      RECT -10.125 17.165 -9.755 17.445 ;
      RECT -9.755 2.685 45.645 2.945 ;
      RECT -9.755 7.515 54.475 7.775 ;
      RECT -9.755 12.345 45.645 12.605 ;
      RECT -9.755 17.175 54.475 17.435 ;
      RECT -8.940 3.145 -8.825 3.405 ;
      RECT -8.940 7.975 -8.825 8.235 ;
      RECT -8.940 12.805 -8.825 13.065 ;
      RECT -8.940 17.635 -8.825 17.895 ;
      RECT -8.825 3.135 -8.455 3.415 ;
      RECT -8.825 7.965 -8.455 8.245 ;
      RECT -8.825 12.795 -8.455 13.075 ;
      RECT -8.825 17.625 -8.455 17.905 ;
      RECT -8.455 3.145 54.475 3.405 ;
      RECT -8.455 7.975 45.645 8.235 ;
      RECT -8.455 12.805 54.475 13.065 ;
      RECT -8.455 17.635 45.645 17.895 ;
      RECT -7.640 3.605 -7.525 3.865 ;
      RECT -7.640 8.435 -7.525 8.695 ;
      RECT -7.640 13.265 -7.525 13.525 ;
      RECT -7.640 18.095 -7.525 18.355 ;
      RECT -7.525 3.595 -7.155 3.875 ;
      RECT -7.525 8.425 -7.155 8.705 ;
      RECT -7.525 13.255 -7.155 13.535 ;
      RECT -7.525 18.085 -7.155 18.365 ;
      RECT -7.155 3.605 48.495 3.865 ;
      RECT -7.155 8.435 57.325 8.695 ;
      RECT -7.155 13.265 48.495 13.525 ;
      RECT -7.155 18.095 57.325 18.355 ;
      RECT -6.340 4.065 -6.225 4.325 ;
      RECT -6.340 8.895 -6.225 9.155 ;
      RECT -6.340 13.725 -6.225 13.985 ;
      RECT -6.340 18.555 -6.225 18.815 ;
      RECT -6.225 4.055 -5.855 4.335 ;
      RECT -6.225 8.885 -5.855 9.165 ;
      RECT -6.225 13.715 -5.855 13.995 ;
      RECT -6.225 18.545 -5.855 18.825 ;
      RECT -5.855 4.065 57.325 4.325 ;
      RECT -5.855 8.895 48.495 9.155 ;
      RECT -5.855 13.725 57.325 13.985 ;
      RECT -5.855 18.555 48.495 18.815 ;
      RECT -5.040 -2.145 66.155 -1.885 ;
      RECT -5.040 4.525 66.155 4.785 ;
      RECT -5.040 9.355 66.155 9.615 ;
      RECT -5.040 14.185 66.155 14.445 ;
      RECT -5.040 19.015 66.155 19.275 ;
      RECT -5.040 22.005 66.155 22.265 ;
    LAYER met3 ;
      RECT -10.240 2.650 -9.640 16.870 ;
      RECT -8.940 3.110 -8.340 17.330 ;
      RECT -7.640 3.570 -7.040 17.790 ;
      RECT -6.340 4.030 -5.740 18.250 ;
  END
END ota_pair

END LIBRARY
