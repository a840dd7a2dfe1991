VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ota_pair
  CLASS BLOCK ;
  FOREIGN ota_pair ;
  ORIGIN 14.240 3.220 ;
  SIZE 242.250 BY 30.590 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -10.340 18.250 -9.740 18.850 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -11.640 17.790 -11.040 18.390 ;
    END
  END DB
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -12.940 17.330 -12.340 17.930 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -14.240 16.870 -13.640 17.470 ;
    END
  END INN
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 108.395 26.690 110.395 27.190 ;
    END
  END S
  OBS
    LAYER li1 ;
      RECT -9.040 -3.040 227.830 -2.540 ;
      RECT -9.040 -2.540 -8.540 26.690 ;
      RECT -9.040 26.690 227.330 27.190 ;
      RECT -8.225 -2.060 -8.055 1.710 ;
      RECT -8.225 2.770 -8.055 6.540 ;
      RECT -8.225 7.600 -8.055 11.370 ;
      RECT -8.225 12.430 -8.055 16.200 ;
      RECT -8.225 17.260 -8.055 21.030 ;
      RECT -8.225 22.090 -8.055 25.860 ;
      RECT -1.495 1.980 1.495 2.310 ;
      RECT -1.495 6.810 1.495 7.140 ;
      RECT -1.495 11.640 1.495 11.970 ;
      RECT -1.495 16.470 1.495 16.800 ;
      RECT -1.495 21.300 1.495 21.630 ;
      RECT -1.495 26.130 1.495 26.460 ;
      RECT 8.055 -2.060 8.225 1.710 ;
      RECT 8.055 2.770 8.225 6.540 ;
      RECT 8.055 7.600 8.225 11.370 ;
      RECT 8.055 12.430 8.225 16.200 ;
      RECT 8.055 17.260 8.225 21.030 ;
      RECT 8.055 22.090 8.225 25.860 ;
      RECT 8.605 -2.060 8.775 1.710 ;
      RECT 8.605 2.770 8.775 6.540 ;
      RECT 8.605 7.600 8.775 11.370 ;
      RECT 8.605 12.430 8.775 16.200 ;
      RECT 8.605 17.260 8.775 21.030 ;
      RECT 8.605 22.090 8.775 25.860 ;
      RECT 15.335 1.980 18.325 2.310 ;
      RECT 15.335 6.810 18.325 7.140 ;
      RECT 15.335 11.640 18.325 11.970 ;
      RECT 15.335 16.470 18.325 16.800 ;
      RECT 15.335 21.300 18.325 21.630 ;
      RECT 15.335 26.130 18.325 26.460 ;
      RECT 24.885 -2.060 25.055 1.710 ;
      RECT 24.885 2.770 25.055 6.540 ;
      RECT 24.885 7.600 25.055 11.370 ;
      RECT 24.885 12.430 25.055 16.200 ;
      RECT 24.885 17.260 25.055 21.030 ;
      RECT 24.885 22.090 25.055 25.860 ;
      RECT 25.435 -2.060 25.605 1.710 ;
      RECT 25.435 2.770 25.605 6.540 ;
      RECT 25.435 7.600 25.605 11.370 ;
      RECT 25.435 12.430 25.605 16.200 ;
      RECT 25.435 17.260 25.605 21.030 ;
      RECT 25.435 22.090 25.605 25.860 ;
      RECT 32.165 1.980 35.155 2.310 ;
      RECT 32.165 6.810 35.155 7.140 ;
      RECT 32.165 11.640 35.155 11.970 ;
      RECT 32.165 16.470 35.155 16.800 ;
      RECT 32.165 21.300 35.155 21.630 ;
      RECT 32.165 26.130 35.155 26.460 ;
      RECT 41.715 -2.060 41.885 1.710 ;
      RECT 41.715 2.770 41.885 6.540 ;
      RECT 41.715 7.600 41.885 11.370 ;
      RECT 41.715 12.430 41.885 16.200 ;
      RECT 41.715 17.260 41.885 21.030 ;
      RECT 41.715 22.090 41.885 25.860 ;
      RECT 42.265 -2.060 42.435 1.710 ;
      RECT 42.265 2.770 42.435 6.540 ;
      RECT 42.265 7.600 42.435 11.370 ;
      RECT 42.265 12.430 42.435 16.200 ;
      RECT 42.265 17.260 42.435 21.030 ;
      RECT 42.265 22.090 42.435 25.860 ;
      RECT 48.995 1.980 51.985 2.310 ;
      RECT 48.995 6.810 51.985 7.140 ;
      RECT 48.995 11.640 51.985 11.970 ;
      RECT 48.995 16.470 51.985 16.800 ;
      RECT 48.995 21.300 51.985 21.630 ;
      RECT 48.995 26.130 51.985 26.460 ;
      RECT 58.545 -2.060 58.715 1.710 ;
      RECT 58.545 2.770 58.715 6.540 ;
      RECT 58.545 7.600 58.715 11.370 ;
      RECT 58.545 12.430 58.715 16.200 ;
      RECT 58.545 17.260 58.715 21.030 ;
      RECT 58.545 22.090 58.715 25.860 ;
      RECT 59.095 -2.060 59.265 1.710 ;
      RECT 59.095 2.770 59.265 6.540 ;
      RECT 59.095 7.600 59.265 11.370 ;
      RECT 59.095 12.430 59.265 16.200 ;
      RECT 59.095 17.260 59.265 21.030 ;
      RECT 59.095 22.090 59.265 25.860 ;
      RECT 65.825 1.980 68.815 2.310 ;
      RECT 65.825 6.810 68.815 7.140 ;
      RECT 65.825 11.640 68.815 11.970 ;
      RECT 65.825 16.470 68.815 16.800 ;
      RECT 65.825 21.300 68.815 21.630 ;
      RECT 65.825 26.130 68.815 26.460 ;
      RECT 75.375 -2.060 75.545 1.710 ;
      RECT 75.375 2.770 75.545 6.540 ;
      RECT 75.375 7.600 75.545 11.370 ;
      RECT 75.375 12.430 75.545 16.200 ;
      RECT 75.375 17.260 75.545 21.030 ;
      RECT 75.375 22.090 75.545 25.860 ;
      RECT 75.925 -2.060 76.095 1.710 ;
      RECT 75.925 2.770 76.095 6.540 ;
      RECT 75.925 7.600 76.095 11.370 ;
      RECT 75.925 12.430 76.095 16.200 ;
      RECT 75.925 17.260 76.095 21.030 ;
      RECT 75.925 22.090 76.095 25.860 ;
      RECT 82.655 1.980 85.645 2.310 ;
      RECT 82.655 6.810 85.645 7.140 ;
      RECT 82.655 11.640 85.645 11.970 ;
      RECT 82.655 16.470 85.645 16.800 ;
      RECT 82.655 21.300 85.645 21.630 ;
      RECT 82.655 26.130 85.645 26.460 ;
      RECT 92.205 -2.060 92.375 1.710 ;
      RECT 92.205 2.770 92.375 6.540 ;
      RECT 92.205 7.600 92.375 11.370 ;
      RECT 92.205 12.430 92.375 16.200 ;
      RECT 92.205 17.260 92.375 21.030 ;
      RECT 92.205 22.090 92.375 25.860 ;
      RECT 92.755 -2.060 92.925 1.710 ;
      RECT 92.755 2.770 92.925 6.540 ;
      RECT 92.755 7.600 92.925 11.370 ;
      RECT 92.755 12.430 92.925 16.200 ;
      RECT 92.755 17.260 92.925 21.030 ;
      RECT 92.755 22.090 92.925 25.860 ;
      RECT 99.485 1.980 102.475 2.310 ;
      RECT 99.485 6.810 102.475 7.140 ;
      RECT 99.485 11.640 102.475 11.970 ;
      RECT 99.485 16.470 102.475 16.800 ;
      RECT 99.485 21.300 102.475 21.630 ;
      RECT 99.485 26.130 102.475 26.460 ;
      RECT 109.035 -2.060 109.205 1.710 ;
      RECT 109.035 2.770 109.205 6.540 ;
      RECT 109.035 7.600 109.205 11.370 ;
      RECT 109.035 12.430 109.205 16.200 ;
      RECT 109.035 17.260 109.205 21.030 ;
      RECT 109.035 22.090 109.205 25.860 ;
      RECT 109.585 -2.060 109.755 1.710 ;
      RECT 109.585 2.770 109.755 6.540 ;
      RECT 109.585 7.600 109.755 11.370 ;
      RECT 109.585 12.430 109.755 16.200 ;
      RECT 109.585 17.260 109.755 21.030 ;
      RECT 109.585 22.090 109.755 25.860 ;
      RECT 116.315 1.980 119.305 2.310 ;
      RECT 116.315 6.810 119.305 7.140 ;
      RECT 116.315 11.640 119.305 11.970 ;
      RECT 116.315 16.470 119.305 16.800 ;
      RECT 116.315 21.300 119.305 21.630 ;
      RECT 116.315 26.130 119.305 26.460 ;
      RECT 125.865 -2.060 126.035 1.710 ;
      RECT 125.865 2.770 126.035 6.540 ;
      RECT 125.865 7.600 126.035 11.370 ;
      RECT 125.865 12.430 126.035 16.200 ;
      RECT 125.865 17.260 126.035 21.030 ;
      RECT 125.865 22.090 126.035 25.860 ;
      RECT 126.415 -2.060 126.585 1.710 ;
      RECT 126.415 2.770 126.585 6.540 ;
      RECT 126.415 7.600 126.585 11.370 ;
      RECT 126.415 12.430 126.585 16.200 ;
      RECT 126.415 17.260 126.585 21.030 ;
      RECT 126.415 22.090 126.585 25.860 ;
      RECT 133.145 1.980 136.135 2.310 ;
      RECT 133.145 6.810 136.135 7.140 ;
      RECT 133.145 11.640 136.135 11.970 ;
      RECT 133.145 16.470 136.135 16.800 ;
      RECT 133.145 21.300 136.135 21.630 ;
      RECT 133.145 26.130 136.135 26.460 ;
      RECT 142.695 -2.060 142.865 1.710 ;
      RECT 142.695 2.770 142.865 6.540 ;
      RECT 142.695 7.600 142.865 11.370 ;
      RECT 142.695 12.430 142.865 16.200 ;
      RECT 142.695 17.260 142.865 21.030 ;
      RECT 142.695 22.090 142.865 25.860 ;
      RECT 143.245 -2.060 143.415 1.710 ;
      RECT 143.245 2.770 143.415 6.540 ;
      RECT 143.245 7.600 143.415 11.370 ;
      RECT 143.245 12.430 143.415 16.200 ;
      RECT 143.245 17.260 143.415 21.030 ;
      RECT 143.245 22.090 143.415 25.860 ;
      RECT 149.975 1.980 152.965 2.310 ;
      RECT 149.975 6.810 152.965 7.140 ;
      RECT 149.975 11.640 152.965 11.970 ;
      RECT 149.975 16.470 152.965 16.800 ;
      RECT 149.975 21.300 152.965 21.630 ;
      RECT 149.975 26.130 152.965 26.460 ;
      RECT 159.525 -2.060 159.695 1.710 ;
      RECT 159.525 2.770 159.695 6.540 ;
      RECT 159.525 7.600 159.695 11.370 ;
      RECT 159.525 12.430 159.695 16.200 ;
      RECT 159.525 17.260 159.695 21.030 ;
      RECT 159.525 22.090 159.695 25.860 ;
      RECT 160.075 -2.060 160.245 1.710 ;
      RECT 160.075 2.770 160.245 6.540 ;
      RECT 160.075 7.600 160.245 11.370 ;
      RECT 160.075 12.430 160.245 16.200 ;
      RECT 160.075 17.260 160.245 21.030 ;
      RECT 160.075 22.090 160.245 25.860 ;
      RECT 166.805 1.980 169.795 2.310 ;
      RECT 166.805 6.810 169.795 7.140 ;
      RECT 166.805 11.640 169.795 11.970 ;
      RECT 166.805 16.470 169.795 16.800 ;
      RECT 166.805 21.300 169.795 21.630 ;
      RECT 166.805 26.130 169.795 26.460 ;
      RECT 176.355 -2.060 176.525 1.710 ;
      RECT 176.355 2.770 176.525 6.540 ;
      RECT 176.355 7.600 176.525 11.370 ;
      RECT 176.355 12.430 176.525 16.200 ;
      RECT 176.355 17.260 176.525 21.030 ;
      RECT 176.355 22.090 176.525 25.860 ;
      RECT 176.905 -2.060 177.075 1.710 ;
      RECT 176.905 2.770 177.075 6.540 ;
      RECT 176.905 7.600 177.075 11.370 ;
      RECT 176.905 12.430 177.075 16.200 ;
      RECT 176.905 17.260 177.075 21.030 ;
      RECT 176.905 22.090 177.075 25.860 ;
      RECT 183.635 1.980 186.625 2.310 ;
      RECT 183.635 6.810 186.625 7.140 ;
      RECT 183.635 11.640 186.625 11.970 ;
      RECT 183.635 16.470 186.625 16.800 ;
      RECT 183.635 21.300 186.625 21.630 ;
      RECT 183.635 26.130 186.625 26.460 ;
      RECT 193.185 -2.060 193.355 1.710 ;
      RECT 193.185 2.770 193.355 6.540 ;
      RECT 193.185 7.600 193.355 11.370 ;
      RECT 193.185 12.430 193.355 16.200 ;
      RECT 193.185 17.260 193.355 21.030 ;
      RECT 193.185 22.090 193.355 25.860 ;
      RECT 193.735 -2.060 193.905 1.710 ;
      RECT 193.735 2.770 193.905 6.540 ;
      RECT 193.735 7.600 193.905 11.370 ;
      RECT 193.735 12.430 193.905 16.200 ;
      RECT 193.735 17.260 193.905 21.030 ;
      RECT 193.735 22.090 193.905 25.860 ;
      RECT 200.465 1.980 203.455 2.310 ;
      RECT 200.465 6.810 203.455 7.140 ;
      RECT 200.465 11.640 203.455 11.970 ;
      RECT 200.465 16.470 203.455 16.800 ;
      RECT 200.465 21.300 203.455 21.630 ;
      RECT 200.465 26.130 203.455 26.460 ;
      RECT 210.015 -2.060 210.185 1.710 ;
      RECT 210.015 2.770 210.185 6.540 ;
      RECT 210.015 7.600 210.185 11.370 ;
      RECT 210.015 12.430 210.185 16.200 ;
      RECT 210.015 17.260 210.185 21.030 ;
      RECT 210.015 22.090 210.185 25.860 ;
      RECT 210.565 -2.060 210.735 1.710 ;
      RECT 210.565 2.770 210.735 6.540 ;
      RECT 210.565 7.600 210.735 11.370 ;
      RECT 210.565 12.430 210.735 16.200 ;
      RECT 210.565 17.260 210.735 21.030 ;
      RECT 210.565 22.090 210.735 25.860 ;
      RECT 217.295 1.980 220.285 2.310 ;
      RECT 217.295 6.810 220.285 7.140 ;
      RECT 217.295 11.640 220.285 11.970 ;
      RECT 217.295 16.470 220.285 16.800 ;
      RECT 217.295 21.300 220.285 21.630 ;
      RECT 217.295 26.130 220.285 26.460 ;
      RECT 226.845 -2.060 227.015 1.710 ;
      RECT 226.845 2.770 227.015 6.540 ;
      RECT 226.845 7.600 227.015 11.370 ;
      RECT 226.845 12.430 227.015 16.200 ;
      RECT 226.845 17.260 227.015 21.030 ;
      RECT 226.845 22.090 227.015 25.860 ;
      RECT 227.330 -2.540 227.830 27.190 ;
    LAYER met1 ;
      RECT -9.040 -3.040 227.330 -2.540 ;
      RECT -9.040 -2.540 -8.540 27.190 ;
      RECT -8.540 26.690 108.395 27.190 ;
      RECT -8.345 -2.175 -8.025 1.825 ;
      RECT -8.345 2.655 -8.025 6.655 ;
      RECT -8.345 7.485 -8.025 11.485 ;
      RECT -8.345 12.315 -8.025 16.315 ;
      RECT -8.345 17.145 -8.025 21.145 ;
      RECT -8.345 21.975 -8.025 25.975 ;
      RECT -1.495 -2.175 1.495 2.290 ;
      RECT -1.495 2.655 1.495 7.120 ;
      RECT -1.495 7.485 1.495 11.950 ;
      RECT -1.495 12.315 1.495 16.780 ;
      RECT -1.495 17.145 1.495 21.610 ;
      RECT -1.495 21.975 1.495 26.440 ;
      RECT 8.025 -2.175 8.345 1.825 ;
      RECT 8.025 2.655 8.345 6.655 ;
      RECT 8.025 7.485 8.345 11.485 ;
      RECT 8.025 12.315 8.345 16.315 ;
      RECT 8.025 17.145 8.345 21.145 ;
      RECT 8.025 21.975 8.345 25.975 ;
      RECT 8.485 -2.175 8.805 1.825 ;
      RECT 8.485 2.655 8.805 6.655 ;
      RECT 8.485 7.485 8.805 11.485 ;
      RECT 8.485 12.315 8.805 16.315 ;
      RECT 8.485 17.145 8.805 21.145 ;
      RECT 8.485 21.975 8.805 25.975 ;
      RECT 15.335 -2.175 18.325 2.290 ;
      RECT 15.335 2.655 18.325 7.120 ;
      RECT 15.335 7.485 18.325 11.950 ;
      RECT 15.335 12.315 18.325 16.780 ;
      RECT 15.335 17.145 18.325 21.610 ;
      RECT 15.335 21.975 18.325 26.440 ;
      RECT 24.855 -2.175 25.175 1.825 ;
      RECT 24.855 2.655 25.175 6.655 ;
      RECT 24.855 7.485 25.175 11.485 ;
      RECT 24.855 12.315 25.175 16.315 ;
      RECT 24.855 17.145 25.175 21.145 ;
      RECT 24.855 21.975 25.175 25.975 ;
      RECT 25.315 -2.175 25.635 1.825 ;
      RECT 25.315 2.655 25.635 6.655 ;
      RECT 25.315 7.485 25.635 11.485 ;
      RECT 25.315 12.315 25.635 16.315 ;
      RECT 25.315 17.145 25.635 21.145 ;
      RECT 25.315 21.975 25.635 25.975 ;
      RECT 32.165 -2.175 35.155 2.290 ;
      RECT 32.165 2.655 35.155 7.120 ;
      RECT 32.165 7.485 35.155 11.950 ;
      RECT 32.165 12.315 35.155 16.780 ;
      RECT 32.165 17.145 35.155 21.610 ;
      RECT 32.165 21.975 35.155 26.440 ;
      RECT 41.685 -2.175 42.005 1.825 ;
      RECT 41.685 2.655 42.005 6.655 ;
      RECT 41.685 7.485 42.005 11.485 ;
      RECT 41.685 12.315 42.005 16.315 ;
      RECT 41.685 17.145 42.005 21.145 ;
      RECT 41.685 21.975 42.005 25.975 ;
      RECT 42.145 -2.175 42.465 1.825 ;
      RECT 42.145 2.655 42.465 6.655 ;
      RECT 42.145 7.485 42.465 11.485 ;
      RECT 42.145 12.315 42.465 16.315 ;
      RECT 42.145 17.145 42.465 21.145 ;
      RECT 42.145 21.975 42.465 25.975 ;
      RECT 48.995 -2.175 51.985 2.290 ;
      RECT 48.995 2.655 51.985 7.120 ;
      RECT 48.995 7.485 51.985 11.950 ;
      RECT 48.995 12.315 51.985 16.780 ;
      RECT 48.995 17.145 51.985 21.610 ;
      RECT 48.995 21.975 51.985 26.440 ;
      RECT 58.515 -2.175 58.835 1.825 ;
      RECT 58.515 2.655 58.835 6.655 ;
      RECT 58.515 7.485 58.835 11.485 ;
      RECT 58.515 12.315 58.835 16.315 ;
      RECT 58.515 17.145 58.835 21.145 ;
      RECT 58.515 21.975 58.835 25.975 ;
      RECT 58.975 -2.175 59.295 1.825 ;
      RECT 58.975 2.655 59.295 6.655 ;
      RECT 58.975 7.485 59.295 11.485 ;
      RECT 58.975 12.315 59.295 16.315 ;
      RECT 58.975 17.145 59.295 21.145 ;
      RECT 58.975 21.975 59.295 25.975 ;
      RECT 65.825 -2.175 68.815 2.290 ;
      RECT 65.825 2.655 68.815 7.120 ;
      RECT 65.825 7.485 68.815 11.950 ;
      RECT 65.825 12.315 68.815 16.780 ;
      RECT 65.825 17.145 68.815 21.610 ;
      RECT 65.825 21.975 68.815 26.440 ;
      RECT 75.345 -2.175 75.665 1.825 ;
      RECT 75.345 2.655 75.665 6.655 ;
      RECT 75.345 7.485 75.665 11.485 ;
      RECT 75.345 12.315 75.665 16.315 ;
      RECT 75.345 17.145 75.665 21.145 ;
      RECT 75.345 21.975 75.665 25.975 ;
      RECT 75.805 -2.175 76.125 1.825 ;
      RECT 75.805 2.655 76.125 6.655 ;
      RECT 75.805 7.485 76.125 11.485 ;
      RECT 75.805 12.315 76.125 16.315 ;
      RECT 75.805 17.145 76.125 21.145 ;
      RECT 75.805 21.975 76.125 25.975 ;
      RECT 82.655 -2.175 85.645 2.290 ;
      RECT 82.655 2.655 85.645 7.120 ;
      RECT 82.655 7.485 85.645 11.950 ;
      RECT 82.655 12.315 85.645 16.780 ;
      RECT 82.655 17.145 85.645 21.610 ;
      RECT 82.655 21.975 85.645 26.440 ;
      RECT 92.175 -2.175 92.495 1.825 ;
      RECT 92.175 2.655 92.495 6.655 ;
      RECT 92.175 7.485 92.495 11.485 ;
      RECT 92.175 12.315 92.495 16.315 ;
      RECT 92.175 17.145 92.495 21.145 ;
      RECT 92.175 21.975 92.495 25.975 ;
      RECT 92.635 -2.175 92.955 1.825 ;
      RECT 92.635 2.655 92.955 6.655 ;
      RECT 92.635 7.485 92.955 11.485 ;
      RECT 92.635 12.315 92.955 16.315 ;
      RECT 92.635 17.145 92.955 21.145 ;
      RECT 92.635 21.975 92.955 25.975 ;
      RECT 99.485 -2.175 102.475 2.290 ;
      RECT 99.485 2.655 102.475 7.120 ;
      RECT 99.485 7.485 102.475 11.950 ;
      RECT 99.485 12.315 102.475 16.780 ;
      RECT 99.485 17.145 102.475 21.610 ;
      RECT 99.485 21.975 102.475 26.440 ;
      RECT 109.005 -2.175 109.325 1.825 ;
      RECT 109.005 2.655 109.325 6.655 ;
      RECT 109.005 7.485 109.325 11.485 ;
      RECT 109.005 12.315 109.325 16.315 ;
      RECT 109.005 17.145 109.325 21.145 ;
      RECT 109.005 21.975 109.325 25.975 ;
      RECT 109.465 -2.175 109.785 1.825 ;
      RECT 109.465 2.655 109.785 6.655 ;
      RECT 109.465 7.485 109.785 11.485 ;
      RECT 109.465 12.315 109.785 16.315 ;
      RECT 109.465 17.145 109.785 21.145 ;
      RECT 109.465 21.975 109.785 25.975 ;
      RECT 110.395 26.690 227.330 27.190 ;
      RECT 116.315 -2.175 119.305 2.290 ;
      RECT 116.315 2.655 119.305 7.120 ;
      RECT 116.315 7.485 119.305 11.950 ;
      RECT 116.315 12.315 119.305 16.780 ;
      RECT 116.315 17.145 119.305 21.610 ;
      RECT 116.315 21.975 119.305 26.440 ;
      RECT 125.835 -2.175 126.155 1.825 ;
      RECT 125.835 2.655 126.155 6.655 ;
      RECT 125.835 7.485 126.155 11.485 ;
      RECT 125.835 12.315 126.155 16.315 ;
      RECT 125.835 17.145 126.155 21.145 ;
      RECT 125.835 21.975 126.155 25.975 ;
      RECT 126.295 -2.175 126.615 1.825 ;
      RECT 126.295 2.655 126.615 6.655 ;
      RECT 126.295 7.485 126.615 11.485 ;
      RECT 126.295 12.315 126.615 16.315 ;
      RECT 126.295 17.145 126.615 21.145 ;
      RECT 126.295 21.975 126.615 25.975 ;
      RECT 133.145 -2.175 136.135 2.290 ;
      RECT 133.145 2.655 136.135 7.120 ;
      RECT 133.145 7.485 136.135 11.950 ;
      RECT 133.145 12.315 136.135 16.780 ;
      RECT 133.145 17.145 136.135 21.610 ;
      RECT 133.145 21.975 136.135 26.440 ;
      RECT 142.665 -2.175 142.985 1.825 ;
      RECT 142.665 2.655 142.985 6.655 ;
      RECT 142.665 7.485 142.985 11.485 ;
      RECT 142.665 12.315 142.985 16.315 ;
      RECT 142.665 17.145 142.985 21.145 ;
      RECT 142.665 21.975 142.985 25.975 ;
      RECT 143.125 -2.175 143.445 1.825 ;
      RECT 143.125 2.655 143.445 6.655 ;
      RECT 143.125 7.485 143.445 11.485 ;
      RECT 143.125 12.315 143.445 16.315 ;
      RECT 143.125 17.145 143.445 21.145 ;
      RECT 143.125 21.975 143.445 25.975 ;
      RECT 149.975 -2.175 152.965 2.290 ;
      RECT 149.975 2.655 152.965 7.120 ;
      RECT 149.975 7.485 152.965 11.950 ;
      RECT 149.975 12.315 152.965 16.780 ;
      RECT 149.975 17.145 152.965 21.610 ;
      RECT 149.975 21.975 152.965 26.440 ;
      RECT 159.495 -2.175 159.815 1.825 ;
      RECT 159.495 2.655 159.815 6.655 ;
      RECT 159.495 7.485 159.815 11.485 ;
      RECT 159.495 12.315 159.815 16.315 ;
      RECT 159.495 17.145 159.815 21.145 ;
      RECT 159.495 21.975 159.815 25.975 ;
      RECT 159.955 -2.175 160.275 1.825 ;
      RECT 159.955 2.655 160.275 6.655 ;
      RECT 159.955 7.485 160.275 11.485 ;
      RECT 159.955 12.315 160.275 16.315 ;
      RECT 159.955 17.145 160.275 21.145 ;
      RECT 159.955 21.975 160.275 25.975 ;
      RECT 166.805 -2.175 169.795 2.290 ;
      RECT 166.805 2.655 169.795 7.120 ;
      RECT 166.805 7.485 169.795 11.950 ;
      RECT 166.805 12.315 169.795 16.780 ;
      RECT 166.805 17.145 169.795 21.610 ;
      RECT 166.805 21.975 169.795 26.440 ;
      RECT 176.325 -2.175 176.645 1.825 ;
      RECT 176.325 2.655 176.645 6.655 ;
      RECT 176.325 7.485 176.645 11.485 ;
      RECT 176.325 12.315 176.645 16.315 ;
      RECT 176.325 17.145 176.645 21.145 ;
      RECT 176.325 21.975 176.645 25.975 ;
      RECT 176.785 -2.175 177.105 1.825 ;
      RECT 176.785 2.655 177.105 6.655 ;
      RECT 176.785 7.485 177.105 11.485 ;
      RECT 176.785 12.315 177.105 16.315 ;
      RECT 176.785 17.145 177.105 21.145 ;
      RECT 176.785 21.975 177.105 25.975 ;
      RECT 183.635 -2.175 186.625 2.290 ;
      RECT 183.635 2.655 186.625 7.120 ;
      RECT 183.635 7.485 186.625 11.950 ;
      RECT 183.635 12.315 186.625 16.780 ;
      RECT 183.635 17.145 186.625 21.610 ;
      RECT 183.635 21.975 186.625 26.440 ;
      RECT 193.155 -2.175 193.475 1.825 ;
      RECT 193.155 2.655 193.475 6.655 ;
      RECT 193.155 7.485 193.475 11.485 ;
      RECT 193.155 12.315 193.475 16.315 ;
      RECT 193.155 17.145 193.475 21.145 ;
      RECT 193.155 21.975 193.475 25.975 ;
      RECT 193.615 -2.175 193.935 1.825 ;
      RECT 193.615 2.655 193.935 6.655 ;
      RECT 193.615 7.485 193.935 11.485 ;
      RECT 193.615 12.315 193.935 16.315 ;
      RECT 193.615 17.145 193.935 21.145 ;
      RECT 193.615 21.975 193.935 25.975 ;
      RECT 200.465 -2.175 203.455 2.290 ;
      RECT 200.465 2.655 203.455 7.120 ;
      RECT 200.465 7.485 203.455 11.950 ;
      RECT 200.465 12.315 203.455 16.780 ;
      RECT 200.465 17.145 203.455 21.610 ;
      RECT 200.465 21.975 203.455 26.440 ;
      RECT 209.985 -2.175 210.305 1.825 ;
      RECT 209.985 2.655 210.305 6.655 ;
      RECT 209.985 7.485 210.305 11.485 ;
      RECT 209.985 12.315 210.305 16.315 ;
      RECT 209.985 17.145 210.305 21.145 ;
      RECT 209.985 21.975 210.305 25.975 ;
      RECT 210.445 -2.175 210.765 1.825 ;
      RECT 210.445 2.655 210.765 6.655 ;
      RECT 210.445 7.485 210.765 11.485 ;
      RECT 210.445 12.315 210.765 16.315 ;
      RECT 210.445 17.145 210.765 21.145 ;
      RECT 210.445 21.975 210.765 25.975 ;
      RECT 217.295 -2.175 220.285 2.290 ;
      RECT 217.295 2.655 220.285 7.120 ;
      RECT 217.295 7.485 220.285 11.950 ;
      RECT 217.295 12.315 220.285 16.780 ;
      RECT 217.295 17.145 220.285 21.610 ;
      RECT 217.295 21.975 220.285 26.440 ;
      RECT 226.815 -2.175 227.135 1.825 ;
      RECT 226.815 2.655 227.135 6.655 ;
      RECT 226.815 7.485 227.135 11.485 ;
      RECT 226.815 12.315 227.135 16.315 ;
      RECT 226.815 17.145 227.135 21.145 ;
      RECT 226.815 21.975 227.135 25.975 ;
      RECT 227.330 -3.040 227.830 27.190 ;
    LAYER met2 ;
      RECT -14.240 2.685 -14.125 2.945 ;
      RECT -14.240 7.515 -14.125 7.775 ;
      RECT -14.240 12.345 -14.125 12.605 ;
      RECT -14.240 17.175 -14.125 17.435 ;
      RECT -14.125 2.675 -13.755 2.955 ;
      RECT -14.125 7.505 -13.755 7.785 ;
      RECT -14.125 12.335 -13.755 12.615 ;
      RECT -14.125 17.165 -13.755 17.445 ;
      RECT -13.755 2.685 186.625 2.945 ;
      RECT -13.755 7.515 203.455 7.775 ;
      RECT -13.755 12.345 186.625 12.605 ;
      RECT -13.755 17.175 203.455 17.435 ;
      RECT -12.940 3.145 -12.825 3.405 ;
      RECT -12.940 7.975 -12.825 8.235 ;
      RECT -12.940 12.805 -12.825 13.065 ;
      RECT -12.940 17.635 -12.825 17.895 ;
      RECT -12.825 3.135 -12.455 3.415 ;
      RECT -12.825 7.965 -12.455 8.245 ;
      RECT -12.825 12.795 -12.455 13.075 ;
      RECT -12.825 17.625 -12.455 17.905 ;
      RECT -12.455 3.145 203.455 3.405 ;
      RECT -12.455 7.975 186.625 8.235 ;
      RECT -12.455 12.805 203.455 13.065 ;
      RECT -12.455 17.635 186.625 17.895 ;
      RECT -11.640 3.605 -11.525 3.865 ;
      RECT -11.640 8.435 -11.525 8.695 ;
      RECT -11.640 13.265 -11.525 13.525 ;
      RECT -11.640 18.095 -11.525 18.355 ;
      RECT -11.525 3.595 -11.155 3.875 ;
      RECT -11.525 8.425 -11.155 8.705 ;
      RECT -11.525 13.255 -11.155 13.535 ;
      RECT -11.525 18.085 -11.155 18.365 ;
      RECT -11.155 3.605 193.475 3.865 ;
      RECT -11.155 8.435 210.305 8.695 ;
      RECT -11.155 13.265 193.475 13.525 ;
      RECT -11.155 18.095 210.305 18.355 ;
      RECT -10.340 4.065 -10.225 4.325 ;
      RECT -10.340 8.895 -10.225 9.155 ;
      RECT -10.340 13.725 -10.225 13.985 ;
      RECT -10.340 18.555 -10.225 18.815 ;
      RECT -10.225 4.055 -9.855 4.335 ;
      RECT -10.225 8.885 -9.855 9.165 ;
      RECT -10.225 13.715 -9.855 13.995 ;
      RECT -10.225 18.545 -9.855 18.825 ;
      RECT -9.855 4.065 210.305 4.325 ;
      RECT -9.855 8.895 193.475 9.155 ;
      RECT -9.855 13.725 210.305 13.985 ;
      RECT -9.855 18.555 193.475 18.815 ;
      RECT -9.040 -2.145 227.135 -1.885 ;
      RECT -9.040 4.525 227.135 4.785 ;
      RECT -9.040 9.355 227.135 9.615 ;
      RECT -9.040 14.185 227.135 14.445 ;
      RECT -9.040 19.015 227.135 19.275 ;
      RECT -9.040 22.005 227.135 22.265 ;
    LAYER met3 ;
      RECT -14.240 2.650 -13.640 16.870 ;
      RECT -12.940 3.110 -12.340 17.330 ;
      RECT -11.640 3.570 -11.040 17.790 ;
      RECT -10.340 4.030 -9.740 18.250 ;
  END
END ota_pair

END LIBRARY
