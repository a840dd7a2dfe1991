VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ota_pair
  CLASS BLOCK ;
  FOREIGN ota_pair ;
  ORIGIN 14.240 3.220 ;
  SIZE 444.210 BY 30.590 ;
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
        RECT 209.375 26.690 211.375 27.190 ;
    END
  END S
  OBS
    LAYER li1 ;
      RECT -9.040 -3.040 429.790 -2.540 ;
      RECT -9.040 -2.540 -8.540 26.690 ;
      RECT -9.040 26.690 429.290 27.190 ;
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
      RECT 227.395 -2.060 227.565 1.710 ;
      RECT 227.395 2.770 227.565 6.540 ;
      RECT 227.395 7.600 227.565 11.370 ;
      RECT 227.395 12.430 227.565 16.200 ;
      RECT 227.395 17.260 227.565 21.030 ;
      RECT 227.395 22.090 227.565 25.860 ;
      RECT 234.125 1.980 237.115 2.310 ;
      RECT 234.125 6.810 237.115 7.140 ;
      RECT 234.125 11.640 237.115 11.970 ;
      RECT 234.125 16.470 237.115 16.800 ;
      RECT 234.125 21.300 237.115 21.630 ;
      RECT 234.125 26.130 237.115 26.460 ;
      RECT 243.675 -2.060 243.845 1.710 ;
      RECT 243.675 2.770 243.845 6.540 ;
      RECT 243.675 7.600 243.845 11.370 ;
      RECT 243.675 12.430 243.845 16.200 ;
      RECT 243.675 17.260 243.845 21.030 ;
      RECT 243.675 22.090 243.845 25.860 ;
      RECT 244.225 -2.060 244.395 1.710 ;
      RECT 244.225 2.770 244.395 6.540 ;
      RECT 244.225 7.600 244.395 11.370 ;
      RECT 244.225 12.430 244.395 16.200 ;
      RECT 244.225 17.260 244.395 21.030 ;
      RECT 244.225 22.090 244.395 25.860 ;
      RECT 250.955 1.980 253.945 2.310 ;
      RECT 250.955 6.810 253.945 7.140 ;
      RECT 250.955 11.640 253.945 11.970 ;
      RECT 250.955 16.470 253.945 16.800 ;
      RECT 250.955 21.300 253.945 21.630 ;
      RECT 250.955 26.130 253.945 26.460 ;
      RECT 260.505 -2.060 260.675 1.710 ;
      RECT 260.505 2.770 260.675 6.540 ;
      RECT 260.505 7.600 260.675 11.370 ;
      RECT 260.505 12.430 260.675 16.200 ;
      RECT 260.505 17.260 260.675 21.030 ;
      RECT 260.505 22.090 260.675 25.860 ;
      RECT 261.055 -2.060 261.225 1.710 ;
      RECT 261.055 2.770 261.225 6.540 ;
      RECT 261.055 7.600 261.225 11.370 ;
      RECT 261.055 12.430 261.225 16.200 ;
      RECT 261.055 17.260 261.225 21.030 ;
      RECT 261.055 22.090 261.225 25.860 ;
      RECT 267.785 1.980 270.775 2.310 ;
      RECT 267.785 6.810 270.775 7.140 ;
      RECT 267.785 11.640 270.775 11.970 ;
      RECT 267.785 16.470 270.775 16.800 ;
      RECT 267.785 21.300 270.775 21.630 ;
      RECT 267.785 26.130 270.775 26.460 ;
      RECT 277.335 -2.060 277.505 1.710 ;
      RECT 277.335 2.770 277.505 6.540 ;
      RECT 277.335 7.600 277.505 11.370 ;
      RECT 277.335 12.430 277.505 16.200 ;
      RECT 277.335 17.260 277.505 21.030 ;
      RECT 277.335 22.090 277.505 25.860 ;
      RECT 277.885 -2.060 278.055 1.710 ;
      RECT 277.885 2.770 278.055 6.540 ;
      RECT 277.885 7.600 278.055 11.370 ;
      RECT 277.885 12.430 278.055 16.200 ;
      RECT 277.885 17.260 278.055 21.030 ;
      RECT 277.885 22.090 278.055 25.860 ;
      RECT 284.615 1.980 287.605 2.310 ;
      RECT 284.615 6.810 287.605 7.140 ;
      RECT 284.615 11.640 287.605 11.970 ;
      RECT 284.615 16.470 287.605 16.800 ;
      RECT 284.615 21.300 287.605 21.630 ;
      RECT 284.615 26.130 287.605 26.460 ;
      RECT 294.165 -2.060 294.335 1.710 ;
      RECT 294.165 2.770 294.335 6.540 ;
      RECT 294.165 7.600 294.335 11.370 ;
      RECT 294.165 12.430 294.335 16.200 ;
      RECT 294.165 17.260 294.335 21.030 ;
      RECT 294.165 22.090 294.335 25.860 ;
      RECT 294.715 -2.060 294.885 1.710 ;
      RECT 294.715 2.770 294.885 6.540 ;
      RECT 294.715 7.600 294.885 11.370 ;
      RECT 294.715 12.430 294.885 16.200 ;
      RECT 294.715 17.260 294.885 21.030 ;
      RECT 294.715 22.090 294.885 25.860 ;
      RECT 301.445 1.980 304.435 2.310 ;
      RECT 301.445 6.810 304.435 7.140 ;
      RECT 301.445 11.640 304.435 11.970 ;
      RECT 301.445 16.470 304.435 16.800 ;
      RECT 301.445 21.300 304.435 21.630 ;
      RECT 301.445 26.130 304.435 26.460 ;
      RECT 310.995 -2.060 311.165 1.710 ;
      RECT 310.995 2.770 311.165 6.540 ;
      RECT 310.995 7.600 311.165 11.370 ;
      RECT 310.995 12.430 311.165 16.200 ;
      RECT 310.995 17.260 311.165 21.030 ;
      RECT 310.995 22.090 311.165 25.860 ;
      RECT 311.545 -2.060 311.715 1.710 ;
      RECT 311.545 2.770 311.715 6.540 ;
      RECT 311.545 7.600 311.715 11.370 ;
      RECT 311.545 12.430 311.715 16.200 ;
      RECT 311.545 17.260 311.715 21.030 ;
      RECT 311.545 22.090 311.715 25.860 ;
      RECT 318.275 1.980 321.265 2.310 ;
      RECT 318.275 6.810 321.265 7.140 ;
      RECT 318.275 11.640 321.265 11.970 ;
      RECT 318.275 16.470 321.265 16.800 ;
      RECT 318.275 21.300 321.265 21.630 ;
      RECT 318.275 26.130 321.265 26.460 ;
      RECT 327.825 -2.060 327.995 1.710 ;
      RECT 327.825 2.770 327.995 6.540 ;
      RECT 327.825 7.600 327.995 11.370 ;
      RECT 327.825 12.430 327.995 16.200 ;
      RECT 327.825 17.260 327.995 21.030 ;
      RECT 327.825 22.090 327.995 25.860 ;
      RECT 328.375 -2.060 328.545 1.710 ;
      RECT 328.375 2.770 328.545 6.540 ;
      RECT 328.375 7.600 328.545 11.370 ;
      RECT 328.375 12.430 328.545 16.200 ;
      RECT 328.375 17.260 328.545 21.030 ;
      RECT 328.375 22.090 328.545 25.860 ;
      RECT 335.105 1.980 338.095 2.310 ;
      RECT 335.105 6.810 338.095 7.140 ;
      RECT 335.105 11.640 338.095 11.970 ;
      RECT 335.105 16.470 338.095 16.800 ;
      RECT 335.105 21.300 338.095 21.630 ;
      RECT 335.105 26.130 338.095 26.460 ;
      RECT 344.655 -2.060 344.825 1.710 ;
      RECT 344.655 2.770 344.825 6.540 ;
      RECT 344.655 7.600 344.825 11.370 ;
      RECT 344.655 12.430 344.825 16.200 ;
      RECT 344.655 17.260 344.825 21.030 ;
      RECT 344.655 22.090 344.825 25.860 ;
      RECT 345.205 -2.060 345.375 1.710 ;
      RECT 345.205 2.770 345.375 6.540 ;
      RECT 345.205 7.600 345.375 11.370 ;
      RECT 345.205 12.430 345.375 16.200 ;
      RECT 345.205 17.260 345.375 21.030 ;
      RECT 345.205 22.090 345.375 25.860 ;
      RECT 351.935 1.980 354.925 2.310 ;
      RECT 351.935 6.810 354.925 7.140 ;
      RECT 351.935 11.640 354.925 11.970 ;
      RECT 351.935 16.470 354.925 16.800 ;
      RECT 351.935 21.300 354.925 21.630 ;
      RECT 351.935 26.130 354.925 26.460 ;
      RECT 361.485 -2.060 361.655 1.710 ;
      RECT 361.485 2.770 361.655 6.540 ;
      RECT 361.485 7.600 361.655 11.370 ;
      RECT 361.485 12.430 361.655 16.200 ;
      RECT 361.485 17.260 361.655 21.030 ;
      RECT 361.485 22.090 361.655 25.860 ;
      RECT 362.035 -2.060 362.205 1.710 ;
      RECT 362.035 2.770 362.205 6.540 ;
      RECT 362.035 7.600 362.205 11.370 ;
      RECT 362.035 12.430 362.205 16.200 ;
      RECT 362.035 17.260 362.205 21.030 ;
      RECT 362.035 22.090 362.205 25.860 ;
      RECT 368.765 1.980 371.755 2.310 ;
      RECT 368.765 6.810 371.755 7.140 ;
      RECT 368.765 11.640 371.755 11.970 ;
      RECT 368.765 16.470 371.755 16.800 ;
      RECT 368.765 21.300 371.755 21.630 ;
      RECT 368.765 26.130 371.755 26.460 ;
      RECT 378.315 -2.060 378.485 1.710 ;
      RECT 378.315 2.770 378.485 6.540 ;
      RECT 378.315 7.600 378.485 11.370 ;
      RECT 378.315 12.430 378.485 16.200 ;
      RECT 378.315 17.260 378.485 21.030 ;
      RECT 378.315 22.090 378.485 25.860 ;
      RECT 378.865 -2.060 379.035 1.710 ;
      RECT 378.865 2.770 379.035 6.540 ;
      RECT 378.865 7.600 379.035 11.370 ;
      RECT 378.865 12.430 379.035 16.200 ;
      RECT 378.865 17.260 379.035 21.030 ;
      RECT 378.865 22.090 379.035 25.860 ;
      RECT 385.595 1.980 388.585 2.310 ;
      RECT 385.595 6.810 388.585 7.140 ;
      RECT 385.595 11.640 388.585 11.970 ;
      RECT 385.595 16.470 388.585 16.800 ;
      RECT 385.595 21.300 388.585 21.630 ;
      RECT 385.595 26.130 388.585 26.460 ;
      RECT 395.145 -2.060 395.315 1.710 ;
      RECT 395.145 2.770 395.315 6.540 ;
      RECT 395.145 7.600 395.315 11.370 ;
      RECT 395.145 12.430 395.315 16.200 ;
      RECT 395.145 17.260 395.315 21.030 ;
      RECT 395.145 22.090 395.315 25.860 ;
      RECT 395.695 -2.060 395.865 1.710 ;
      RECT 395.695 2.770 395.865 6.540 ;
      RECT 395.695 7.600 395.865 11.370 ;
      RECT 395.695 12.430 395.865 16.200 ;
      RECT 395.695 17.260 395.865 21.030 ;
      RECT 395.695 22.090 395.865 25.860 ;
      RECT 402.425 1.980 405.415 2.310 ;
      RECT 402.425 6.810 405.415 7.140 ;
      RECT 402.425 11.640 405.415 11.970 ;
      RECT 402.425 16.470 405.415 16.800 ;
      RECT 402.425 21.300 405.415 21.630 ;
      RECT 402.425 26.130 405.415 26.460 ;
      RECT 411.975 -2.060 412.145 1.710 ;
      RECT 411.975 2.770 412.145 6.540 ;
      RECT 411.975 7.600 412.145 11.370 ;
      RECT 411.975 12.430 412.145 16.200 ;
      RECT 411.975 17.260 412.145 21.030 ;
      RECT 411.975 22.090 412.145 25.860 ;
      RECT 412.525 -2.060 412.695 1.710 ;
      RECT 412.525 2.770 412.695 6.540 ;
      RECT 412.525 7.600 412.695 11.370 ;
      RECT 412.525 12.430 412.695 16.200 ;
      RECT 412.525 17.260 412.695 21.030 ;
      RECT 412.525 22.090 412.695 25.860 ;
      RECT 419.255 1.980 422.245 2.310 ;
      RECT 419.255 6.810 422.245 7.140 ;
      RECT 419.255 11.640 422.245 11.970 ;
      RECT 419.255 16.470 422.245 16.800 ;
      RECT 419.255 21.300 422.245 21.630 ;
      RECT 419.255 26.130 422.245 26.460 ;
      RECT 428.805 -2.060 428.975 1.710 ;
      RECT 428.805 2.770 428.975 6.540 ;
      RECT 428.805 7.600 428.975 11.370 ;
      RECT 428.805 12.430 428.975 16.200 ;
      RECT 428.805 17.260 428.975 21.030 ;
      RECT 428.805 22.090 428.975 25.860 ;
      RECT 429.290 -2.540 429.790 27.190 ;
    LAYER met1 ;
      RECT -9.040 -3.040 429.290 -2.540 ;
      RECT -9.040 -2.540 -8.540 27.190 ;
      RECT -8.540 26.690 209.375 27.190 ;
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
      RECT 211.375 26.690 429.290 27.190 ;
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
      RECT 227.275 -2.175 227.595 1.825 ;
      RECT 227.275 2.655 227.595 6.655 ;
      RECT 227.275 7.485 227.595 11.485 ;
      RECT 227.275 12.315 227.595 16.315 ;
      RECT 227.275 17.145 227.595 21.145 ;
      RECT 227.275 21.975 227.595 25.975 ;
      RECT 234.125 -2.175 237.115 2.290 ;
      RECT 234.125 2.655 237.115 7.120 ;
      RECT 234.125 7.485 237.115 11.950 ;
      RECT 234.125 12.315 237.115 16.780 ;
      RECT 234.125 17.145 237.115 21.610 ;
      RECT 234.125 21.975 237.115 26.440 ;
      RECT 243.645 -2.175 243.965 1.825 ;
      RECT 243.645 2.655 243.965 6.655 ;
      RECT 243.645 7.485 243.965 11.485 ;
      RECT 243.645 12.315 243.965 16.315 ;
      RECT 243.645 17.145 243.965 21.145 ;
      RECT 243.645 21.975 243.965 25.975 ;
      RECT 244.105 -2.175 244.425 1.825 ;
      RECT 244.105 2.655 244.425 6.655 ;
      RECT 244.105 7.485 244.425 11.485 ;
      RECT 244.105 12.315 244.425 16.315 ;
      RECT 244.105 17.145 244.425 21.145 ;
      RECT 244.105 21.975 244.425 25.975 ;
      RECT 250.955 -2.175 253.945 2.290 ;
      RECT 250.955 2.655 253.945 7.120 ;
      RECT 250.955 7.485 253.945 11.950 ;
      RECT 250.955 12.315 253.945 16.780 ;
      RECT 250.955 17.145 253.945 21.610 ;
      RECT 250.955 21.975 253.945 26.440 ;
      RECT 260.475 -2.175 260.795 1.825 ;
      RECT 260.475 2.655 260.795 6.655 ;
      RECT 260.475 7.485 260.795 11.485 ;
      RECT 260.475 12.315 260.795 16.315 ;
      RECT 260.475 17.145 260.795 21.145 ;
      RECT 260.475 21.975 260.795 25.975 ;
      RECT 260.935 -2.175 261.255 1.825 ;
      RECT 260.935 2.655 261.255 6.655 ;
      RECT 260.935 7.485 261.255 11.485 ;
      RECT 260.935 12.315 261.255 16.315 ;
      RECT 260.935 17.145 261.255 21.145 ;
      RECT 260.935 21.975 261.255 25.975 ;
      RECT 267.785 -2.175 270.775 2.290 ;
      RECT 267.785 2.655 270.775 7.120 ;
      RECT 267.785 7.485 270.775 11.950 ;
      RECT 267.785 12.315 270.775 16.780 ;
      RECT 267.785 17.145 270.775 21.610 ;
      RECT 267.785 21.975 270.775 26.440 ;
      RECT 277.305 -2.175 277.625 1.825 ;
      RECT 277.305 2.655 277.625 6.655 ;
      RECT 277.305 7.485 277.625 11.485 ;
      RECT 277.305 12.315 277.625 16.315 ;
      RECT 277.305 17.145 277.625 21.145 ;
      RECT 277.305 21.975 277.625 25.975 ;
      RECT 277.765 -2.175 278.085 1.825 ;
      RECT 277.765 2.655 278.085 6.655 ;
      RECT 277.765 7.485 278.085 11.485 ;
      RECT 277.765 12.315 278.085 16.315 ;
      RECT 277.765 17.145 278.085 21.145 ;
      RECT 277.765 21.975 278.085 25.975 ;
      RECT 284.615 -2.175 287.605 2.290 ;
      RECT 284.615 2.655 287.605 7.120 ;
      RECT 284.615 7.485 287.605 11.950 ;
      RECT 284.615 12.315 287.605 16.780 ;
      RECT 284.615 17.145 287.605 21.610 ;
      RECT 284.615 21.975 287.605 26.440 ;
      RECT 294.135 -2.175 294.455 1.825 ;
      RECT 294.135 2.655 294.455 6.655 ;
      RECT 294.135 7.485 294.455 11.485 ;
      RECT 294.135 12.315 294.455 16.315 ;
      RECT 294.135 17.145 294.455 21.145 ;
      RECT 294.135 21.975 294.455 25.975 ;
      RECT 294.595 -2.175 294.915 1.825 ;
      RECT 294.595 2.655 294.915 6.655 ;
      RECT 294.595 7.485 294.915 11.485 ;
      RECT 294.595 12.315 294.915 16.315 ;
      RECT 294.595 17.145 294.915 21.145 ;
      RECT 294.595 21.975 294.915 25.975 ;
      RECT 301.445 -2.175 304.435 2.290 ;
      RECT 301.445 2.655 304.435 7.120 ;
      RECT 301.445 7.485 304.435 11.950 ;
      RECT 301.445 12.315 304.435 16.780 ;
      RECT 301.445 17.145 304.435 21.610 ;
      RECT 301.445 21.975 304.435 26.440 ;
      RECT 310.965 -2.175 311.285 1.825 ;
      RECT 310.965 2.655 311.285 6.655 ;
      RECT 310.965 7.485 311.285 11.485 ;
      RECT 310.965 12.315 311.285 16.315 ;
      RECT 310.965 17.145 311.285 21.145 ;
      RECT 310.965 21.975 311.285 25.975 ;
      RECT 311.425 -2.175 311.745 1.825 ;
      RECT 311.425 2.655 311.745 6.655 ;
      RECT 311.425 7.485 311.745 11.485 ;
      RECT 311.425 12.315 311.745 16.315 ;
      RECT 311.425 17.145 311.745 21.145 ;
      RECT 311.425 21.975 311.745 25.975 ;
      RECT 318.275 -2.175 321.265 2.290 ;
      RECT 318.275 2.655 321.265 7.120 ;
      RECT 318.275 7.485 321.265 11.950 ;
      RECT 318.275 12.315 321.265 16.780 ;
      RECT 318.275 17.145 321.265 21.610 ;
      RECT 318.275 21.975 321.265 26.440 ;
      RECT 327.795 -2.175 328.115 1.825 ;
      RECT 327.795 2.655 328.115 6.655 ;
      RECT 327.795 7.485 328.115 11.485 ;
      RECT 327.795 12.315 328.115 16.315 ;
      RECT 327.795 17.145 328.115 21.145 ;
      RECT 327.795 21.975 328.115 25.975 ;
      RECT 328.255 -2.175 328.575 1.825 ;
      RECT 328.255 2.655 328.575 6.655 ;
      RECT 328.255 7.485 328.575 11.485 ;
      RECT 328.255 12.315 328.575 16.315 ;
      RECT 328.255 17.145 328.575 21.145 ;
      RECT 328.255 21.975 328.575 25.975 ;
      RECT 335.105 -2.175 338.095 2.290 ;
      RECT 335.105 2.655 338.095 7.120 ;
      RECT 335.105 7.485 338.095 11.950 ;
      RECT 335.105 12.315 338.095 16.780 ;
      RECT 335.105 17.145 338.095 21.610 ;
      RECT 335.105 21.975 338.095 26.440 ;
      RECT 344.625 -2.175 344.945 1.825 ;
      RECT 344.625 2.655 344.945 6.655 ;
      RECT 344.625 7.485 344.945 11.485 ;
      RECT 344.625 12.315 344.945 16.315 ;
      RECT 344.625 17.145 344.945 21.145 ;
      RECT 344.625 21.975 344.945 25.975 ;
      RECT 345.085 -2.175 345.405 1.825 ;
      RECT 345.085 2.655 345.405 6.655 ;
      RECT 345.085 7.485 345.405 11.485 ;
      RECT 345.085 12.315 345.405 16.315 ;
      RECT 345.085 17.145 345.405 21.145 ;
      RECT 345.085 21.975 345.405 25.975 ;
      RECT 351.935 -2.175 354.925 2.290 ;
      RECT 351.935 2.655 354.925 7.120 ;
      RECT 351.935 7.485 354.925 11.950 ;
      RECT 351.935 12.315 354.925 16.780 ;
      RECT 351.935 17.145 354.925 21.610 ;
      RECT 351.935 21.975 354.925 26.440 ;
      RECT 361.455 -2.175 361.775 1.825 ;
      RECT 361.455 2.655 361.775 6.655 ;
      RECT 361.455 7.485 361.775 11.485 ;
      RECT 361.455 12.315 361.775 16.315 ;
      RECT 361.455 17.145 361.775 21.145 ;
      RECT 361.455 21.975 361.775 25.975 ;
      RECT 361.915 -2.175 362.235 1.825 ;
      RECT 361.915 2.655 362.235 6.655 ;
      RECT 361.915 7.485 362.235 11.485 ;
      RECT 361.915 12.315 362.235 16.315 ;
      RECT 361.915 17.145 362.235 21.145 ;
      RECT 361.915 21.975 362.235 25.975 ;
      RECT 368.765 -2.175 371.755 2.290 ;
      RECT 368.765 2.655 371.755 7.120 ;
      RECT 368.765 7.485 371.755 11.950 ;
      RECT 368.765 12.315 371.755 16.780 ;
      RECT 368.765 17.145 371.755 21.610 ;
      RECT 368.765 21.975 371.755 26.440 ;
      RECT 378.285 -2.175 378.605 1.825 ;
      RECT 378.285 2.655 378.605 6.655 ;
      RECT 378.285 7.485 378.605 11.485 ;
      RECT 378.285 12.315 378.605 16.315 ;
      RECT 378.285 17.145 378.605 21.145 ;
      RECT 378.285 21.975 378.605 25.975 ;
      RECT 378.745 -2.175 379.065 1.825 ;
      RECT 378.745 2.655 379.065 6.655 ;
      RECT 378.745 7.485 379.065 11.485 ;
      RECT 378.745 12.315 379.065 16.315 ;
      RECT 378.745 17.145 379.065 21.145 ;
      RECT 378.745 21.975 379.065 25.975 ;
      RECT 385.595 -2.175 388.585 2.290 ;
      RECT 385.595 2.655 388.585 7.120 ;
      RECT 385.595 7.485 388.585 11.950 ;
      RECT 385.595 12.315 388.585 16.780 ;
      RECT 385.595 17.145 388.585 21.610 ;
      RECT 385.595 21.975 388.585 26.440 ;
      RECT 395.115 -2.175 395.435 1.825 ;
      RECT 395.115 2.655 395.435 6.655 ;
      RECT 395.115 7.485 395.435 11.485 ;
      RECT 395.115 12.315 395.435 16.315 ;
      RECT 395.115 17.145 395.435 21.145 ;
      RECT 395.115 21.975 395.435 25.975 ;
      RECT 395.575 -2.175 395.895 1.825 ;
      RECT 395.575 2.655 395.895 6.655 ;
      RECT 395.575 7.485 395.895 11.485 ;
      RECT 395.575 12.315 395.895 16.315 ;
      RECT 395.575 17.145 395.895 21.145 ;
      RECT 395.575 21.975 395.895 25.975 ;
      RECT 402.425 -2.175 405.415 2.290 ;
      RECT 402.425 2.655 405.415 7.120 ;
      RECT 402.425 7.485 405.415 11.950 ;
      RECT 402.425 12.315 405.415 16.780 ;
      RECT 402.425 17.145 405.415 21.610 ;
      RECT 402.425 21.975 405.415 26.440 ;
      RECT 411.945 -2.175 412.265 1.825 ;
      RECT 411.945 2.655 412.265 6.655 ;
      RECT 411.945 7.485 412.265 11.485 ;
      RECT 411.945 12.315 412.265 16.315 ;
      RECT 411.945 17.145 412.265 21.145 ;
      RECT 411.945 21.975 412.265 25.975 ;
      RECT 412.405 -2.175 412.725 1.825 ;
      RECT 412.405 2.655 412.725 6.655 ;
      RECT 412.405 7.485 412.725 11.485 ;
      RECT 412.405 12.315 412.725 16.315 ;
      RECT 412.405 17.145 412.725 21.145 ;
      RECT 412.405 21.975 412.725 25.975 ;
      RECT 419.255 -2.175 422.245 2.290 ;
      RECT 419.255 2.655 422.245 7.120 ;
      RECT 419.255 7.485 422.245 11.950 ;
      RECT 419.255 12.315 422.245 16.780 ;
      RECT 419.255 17.145 422.245 21.610 ;
      RECT 419.255 21.975 422.245 26.440 ;
      RECT 428.775 -2.175 429.095 1.825 ;
      RECT 428.775 2.655 429.095 6.655 ;
      RECT 428.775 7.485 429.095 11.485 ;
      RECT 428.775 12.315 429.095 16.315 ;
      RECT 428.775 17.145 429.095 21.145 ;
      RECT 428.775 21.975 429.095 25.975 ;
      RECT 429.290 -3.040 429.790 27.190 ;
    LAYER met2 ;
      RECT -14.240 2.685 -14.125 2.945 ;
      RECT -14.240 7.515 -14.125 7.775 ;
      RECT -14.240 12.345 -14.125 12.605 ;
      RECT -14.240 17.175 -14.125 17.435 ;
      RECT -14.125 2.675 -13.755 2.955 ;
      RECT -14.125 7.505 -13.755 7.785 ;
      RECT -14.125 12.335 -13.755 12.615 ;
      RECT -14.125 17.165 -13.755 17.445 ;
      RECT -13.755 2.685 388.585 2.945 ;
      RECT -13.755 7.515 405.415 7.775 ;
      RECT -13.755 12.345 388.585 12.605 ;
      RECT -13.755 17.175 405.415 17.435 ;
      RECT -12.940 3.145 -12.825 3.405 ;
      RECT -12.940 7.975 -12.825 8.235 ;
      RECT -12.940 12.805 -12.825 13.065 ;
      RECT -12.940 17.635 -12.825 17.895 ;
      RECT -12.825 3.135 -12.455 3.415 ;
      RECT -12.825 7.965 -12.455 8.245 ;
      RECT -12.825 12.795 -12.455 13.075 ;
      RECT -12.825 17.625 -12.455 17.905 ;
      RECT -12.455 3.145 405.415 3.405 ;
      RECT -12.455 7.975 388.585 8.235 ;
      RECT -12.455 12.805 405.415 13.065 ;
      RECT -12.455 17.635 388.585 17.895 ;
      RECT -11.640 3.605 -11.525 3.865 ;
      RECT -11.640 8.435 -11.525 8.695 ;
      RECT -11.640 13.265 -11.525 13.525 ;
      RECT -11.640 18.095 -11.525 18.355 ;
      RECT -11.525 3.595 -11.155 3.875 ;
      RECT -11.525 8.425 -11.155 8.705 ;
      RECT -11.525 13.255 -11.155 13.535 ;
      RECT -11.525 18.085 -11.155 18.365 ;
      RECT -11.155 3.605 395.435 3.865 ;
      RECT -11.155 8.435 412.265 8.695 ;
      RECT -11.155 13.265 395.435 13.525 ;
      RECT -11.155 18.095 412.265 18.355 ;
      RECT -10.340 4.065 -10.225 4.325 ;
      RECT -10.340 8.895 -10.225 9.155 ;
      RECT -10.340 13.725 -10.225 13.985 ;
      RECT -10.340 18.555 -10.225 18.815 ;
      RECT -10.225 4.055 -9.855 4.335 ;
      RECT -10.225 8.885 -9.855 9.165 ;
      RECT -10.225 13.715 -9.855 13.995 ;
      RECT -10.225 18.545 -9.855 18.825 ;
      RECT -9.855 4.065 412.265 4.325 ;
      RECT -9.855 8.895 395.435 9.155 ;
      RECT -9.855 13.725 412.265 13.985 ;
      RECT -9.855 18.555 395.435 18.815 ;
      RECT -9.040 -2.145 429.095 -1.885 ;
      RECT -9.040 4.525 429.095 4.785 ;
      RECT -9.040 9.355 429.095 9.615 ;
      RECT -9.040 14.185 429.095 14.445 ;
      RECT -9.040 19.015 429.095 19.275 ;
      RECT -9.040 22.005 429.095 22.265 ;
    LAYER met3 ;
      RECT -14.240 2.650 -13.640 16.870 ;
      RECT -12.940 3.110 -12.340 17.330 ;
      RECT -11.640 3.570 -11.040 17.790 ;
      RECT -10.340 4.030 -9.740 18.250 ;
  END
END ota_pair

END LIBRARY
