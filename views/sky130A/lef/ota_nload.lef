VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ota_nload
  CLASS BLOCK ;
  FOREIGN ota_nload ;
  ORIGIN 14.940 3.140 ;
  SIZE 296.895 BY 30.180 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -12.340 17.610 -11.740 18.210 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -13.640 17.150 -13.040 17.750 ;
    END
  END DB
  PIN DC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -14.940 16.690 -14.340 17.290 ;
    END
  END DC
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 134.395 26.415 136.395 26.915 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -11.040 -3.015 281.830 -2.515 ;
      RECT -11.040 -2.515 -10.540 26.415 ;
      RECT -11.040 26.415 281.330 26.915 ;
      RECT -10.225 -2.040 -10.055 1.730 ;
      RECT -10.225 2.740 -10.055 6.510 ;
      RECT -10.225 7.520 -10.055 11.290 ;
      RECT -10.225 12.300 -10.055 16.070 ;
      RECT -10.225 17.080 -10.055 20.850 ;
      RECT -10.225 21.860 -10.055 25.630 ;
      RECT -1.495 1.955 1.495 2.285 ;
      RECT -1.495 6.735 1.495 7.065 ;
      RECT -1.495 11.515 1.495 11.845 ;
      RECT -1.495 16.295 1.495 16.625 ;
      RECT -1.495 21.075 1.495 21.405 ;
      RECT -1.495 25.855 1.495 26.185 ;
      RECT 10.055 -2.040 10.225 1.730 ;
      RECT 10.055 2.740 10.225 6.510 ;
      RECT 10.055 7.520 10.225 11.290 ;
      RECT 10.055 12.300 10.225 16.070 ;
      RECT 10.055 17.080 10.225 20.850 ;
      RECT 10.055 21.860 10.225 25.630 ;
      RECT 10.605 -2.040 10.775 1.730 ;
      RECT 10.605 2.740 10.775 6.510 ;
      RECT 10.605 7.520 10.775 11.290 ;
      RECT 10.605 12.300 10.775 16.070 ;
      RECT 10.605 17.080 10.775 20.850 ;
      RECT 10.605 21.860 10.775 25.630 ;
      RECT 19.335 1.955 22.325 2.285 ;
      RECT 19.335 6.735 22.325 7.065 ;
      RECT 19.335 11.515 22.325 11.845 ;
      RECT 19.335 16.295 22.325 16.625 ;
      RECT 19.335 21.075 22.325 21.405 ;
      RECT 19.335 25.855 22.325 26.185 ;
      RECT 30.885 -2.040 31.055 1.730 ;
      RECT 30.885 2.740 31.055 6.510 ;
      RECT 30.885 7.520 31.055 11.290 ;
      RECT 30.885 12.300 31.055 16.070 ;
      RECT 30.885 17.080 31.055 20.850 ;
      RECT 30.885 21.860 31.055 25.630 ;
      RECT 31.435 -2.040 31.605 1.730 ;
      RECT 31.435 2.740 31.605 6.510 ;
      RECT 31.435 7.520 31.605 11.290 ;
      RECT 31.435 12.300 31.605 16.070 ;
      RECT 31.435 17.080 31.605 20.850 ;
      RECT 31.435 21.860 31.605 25.630 ;
      RECT 40.165 1.955 43.155 2.285 ;
      RECT 40.165 6.735 43.155 7.065 ;
      RECT 40.165 11.515 43.155 11.845 ;
      RECT 40.165 16.295 43.155 16.625 ;
      RECT 40.165 21.075 43.155 21.405 ;
      RECT 40.165 25.855 43.155 26.185 ;
      RECT 51.715 -2.040 51.885 1.730 ;
      RECT 51.715 2.740 51.885 6.510 ;
      RECT 51.715 7.520 51.885 11.290 ;
      RECT 51.715 12.300 51.885 16.070 ;
      RECT 51.715 17.080 51.885 20.850 ;
      RECT 51.715 21.860 51.885 25.630 ;
      RECT 52.265 -2.040 52.435 1.730 ;
      RECT 52.265 2.740 52.435 6.510 ;
      RECT 52.265 7.520 52.435 11.290 ;
      RECT 52.265 12.300 52.435 16.070 ;
      RECT 52.265 17.080 52.435 20.850 ;
      RECT 52.265 21.860 52.435 25.630 ;
      RECT 60.995 1.955 63.985 2.285 ;
      RECT 60.995 6.735 63.985 7.065 ;
      RECT 60.995 11.515 63.985 11.845 ;
      RECT 60.995 16.295 63.985 16.625 ;
      RECT 60.995 21.075 63.985 21.405 ;
      RECT 60.995 25.855 63.985 26.185 ;
      RECT 72.545 -2.040 72.715 1.730 ;
      RECT 72.545 2.740 72.715 6.510 ;
      RECT 72.545 7.520 72.715 11.290 ;
      RECT 72.545 12.300 72.715 16.070 ;
      RECT 72.545 17.080 72.715 20.850 ;
      RECT 72.545 21.860 72.715 25.630 ;
      RECT 73.095 -2.040 73.265 1.730 ;
      RECT 73.095 2.740 73.265 6.510 ;
      RECT 73.095 7.520 73.265 11.290 ;
      RECT 73.095 12.300 73.265 16.070 ;
      RECT 73.095 17.080 73.265 20.850 ;
      RECT 73.095 21.860 73.265 25.630 ;
      RECT 81.825 1.955 84.815 2.285 ;
      RECT 81.825 6.735 84.815 7.065 ;
      RECT 81.825 11.515 84.815 11.845 ;
      RECT 81.825 16.295 84.815 16.625 ;
      RECT 81.825 21.075 84.815 21.405 ;
      RECT 81.825 25.855 84.815 26.185 ;
      RECT 93.375 -2.040 93.545 1.730 ;
      RECT 93.375 2.740 93.545 6.510 ;
      RECT 93.375 7.520 93.545 11.290 ;
      RECT 93.375 12.300 93.545 16.070 ;
      RECT 93.375 17.080 93.545 20.850 ;
      RECT 93.375 21.860 93.545 25.630 ;
      RECT 93.925 -2.040 94.095 1.730 ;
      RECT 93.925 2.740 94.095 6.510 ;
      RECT 93.925 7.520 94.095 11.290 ;
      RECT 93.925 12.300 94.095 16.070 ;
      RECT 93.925 17.080 94.095 20.850 ;
      RECT 93.925 21.860 94.095 25.630 ;
      RECT 102.655 1.955 105.645 2.285 ;
      RECT 102.655 6.735 105.645 7.065 ;
      RECT 102.655 11.515 105.645 11.845 ;
      RECT 102.655 16.295 105.645 16.625 ;
      RECT 102.655 21.075 105.645 21.405 ;
      RECT 102.655 25.855 105.645 26.185 ;
      RECT 114.205 -2.040 114.375 1.730 ;
      RECT 114.205 2.740 114.375 6.510 ;
      RECT 114.205 7.520 114.375 11.290 ;
      RECT 114.205 12.300 114.375 16.070 ;
      RECT 114.205 17.080 114.375 20.850 ;
      RECT 114.205 21.860 114.375 25.630 ;
      RECT 114.755 -2.040 114.925 1.730 ;
      RECT 114.755 2.740 114.925 6.510 ;
      RECT 114.755 7.520 114.925 11.290 ;
      RECT 114.755 12.300 114.925 16.070 ;
      RECT 114.755 17.080 114.925 20.850 ;
      RECT 114.755 21.860 114.925 25.630 ;
      RECT 123.485 1.955 126.475 2.285 ;
      RECT 123.485 6.735 126.475 7.065 ;
      RECT 123.485 11.515 126.475 11.845 ;
      RECT 123.485 16.295 126.475 16.625 ;
      RECT 123.485 21.075 126.475 21.405 ;
      RECT 123.485 25.855 126.475 26.185 ;
      RECT 135.035 -2.040 135.205 1.730 ;
      RECT 135.035 2.740 135.205 6.510 ;
      RECT 135.035 7.520 135.205 11.290 ;
      RECT 135.035 12.300 135.205 16.070 ;
      RECT 135.035 17.080 135.205 20.850 ;
      RECT 135.035 21.860 135.205 25.630 ;
      RECT 135.585 -2.040 135.755 1.730 ;
      RECT 135.585 2.740 135.755 6.510 ;
      RECT 135.585 7.520 135.755 11.290 ;
      RECT 135.585 12.300 135.755 16.070 ;
      RECT 135.585 17.080 135.755 20.850 ;
      RECT 135.585 21.860 135.755 25.630 ;
      RECT 144.315 1.955 147.305 2.285 ;
      RECT 144.315 6.735 147.305 7.065 ;
      RECT 144.315 11.515 147.305 11.845 ;
      RECT 144.315 16.295 147.305 16.625 ;
      RECT 144.315 21.075 147.305 21.405 ;
      RECT 144.315 25.855 147.305 26.185 ;
      RECT 155.865 -2.040 156.035 1.730 ;
      RECT 155.865 2.740 156.035 6.510 ;
      RECT 155.865 7.520 156.035 11.290 ;
      RECT 155.865 12.300 156.035 16.070 ;
      RECT 155.865 17.080 156.035 20.850 ;
      RECT 155.865 21.860 156.035 25.630 ;
      RECT 156.415 -2.040 156.585 1.730 ;
      RECT 156.415 2.740 156.585 6.510 ;
      RECT 156.415 7.520 156.585 11.290 ;
      RECT 156.415 12.300 156.585 16.070 ;
      RECT 156.415 17.080 156.585 20.850 ;
      RECT 156.415 21.860 156.585 25.630 ;
      RECT 165.145 1.955 168.135 2.285 ;
      RECT 165.145 6.735 168.135 7.065 ;
      RECT 165.145 11.515 168.135 11.845 ;
      RECT 165.145 16.295 168.135 16.625 ;
      RECT 165.145 21.075 168.135 21.405 ;
      RECT 165.145 25.855 168.135 26.185 ;
      RECT 176.695 -2.040 176.865 1.730 ;
      RECT 176.695 2.740 176.865 6.510 ;
      RECT 176.695 7.520 176.865 11.290 ;
      RECT 176.695 12.300 176.865 16.070 ;
      RECT 176.695 17.080 176.865 20.850 ;
      RECT 176.695 21.860 176.865 25.630 ;
      RECT 177.245 -2.040 177.415 1.730 ;
      RECT 177.245 2.740 177.415 6.510 ;
      RECT 177.245 7.520 177.415 11.290 ;
      RECT 177.245 12.300 177.415 16.070 ;
      RECT 177.245 17.080 177.415 20.850 ;
      RECT 177.245 21.860 177.415 25.630 ;
      RECT 185.975 1.955 188.965 2.285 ;
      RECT 185.975 6.735 188.965 7.065 ;
      RECT 185.975 11.515 188.965 11.845 ;
      RECT 185.975 16.295 188.965 16.625 ;
      RECT 185.975 21.075 188.965 21.405 ;
      RECT 185.975 25.855 188.965 26.185 ;
      RECT 197.525 -2.040 197.695 1.730 ;
      RECT 197.525 2.740 197.695 6.510 ;
      RECT 197.525 7.520 197.695 11.290 ;
      RECT 197.525 12.300 197.695 16.070 ;
      RECT 197.525 17.080 197.695 20.850 ;
      RECT 197.525 21.860 197.695 25.630 ;
      RECT 198.075 -2.040 198.245 1.730 ;
      RECT 198.075 2.740 198.245 6.510 ;
      RECT 198.075 7.520 198.245 11.290 ;
      RECT 198.075 12.300 198.245 16.070 ;
      RECT 198.075 17.080 198.245 20.850 ;
      RECT 198.075 21.860 198.245 25.630 ;
      RECT 206.805 1.955 209.795 2.285 ;
      RECT 206.805 6.735 209.795 7.065 ;
      RECT 206.805 11.515 209.795 11.845 ;
      RECT 206.805 16.295 209.795 16.625 ;
      RECT 206.805 21.075 209.795 21.405 ;
      RECT 206.805 25.855 209.795 26.185 ;
      RECT 218.355 -2.040 218.525 1.730 ;
      RECT 218.355 2.740 218.525 6.510 ;
      RECT 218.355 7.520 218.525 11.290 ;
      RECT 218.355 12.300 218.525 16.070 ;
      RECT 218.355 17.080 218.525 20.850 ;
      RECT 218.355 21.860 218.525 25.630 ;
      RECT 218.905 -2.040 219.075 1.730 ;
      RECT 218.905 2.740 219.075 6.510 ;
      RECT 218.905 7.520 219.075 11.290 ;
      RECT 218.905 12.300 219.075 16.070 ;
      RECT 218.905 17.080 219.075 20.850 ;
      RECT 218.905 21.860 219.075 25.630 ;
      RECT 227.635 1.955 230.625 2.285 ;
      RECT 227.635 6.735 230.625 7.065 ;
      RECT 227.635 11.515 230.625 11.845 ;
      RECT 227.635 16.295 230.625 16.625 ;
      RECT 227.635 21.075 230.625 21.405 ;
      RECT 227.635 25.855 230.625 26.185 ;
      RECT 239.185 -2.040 239.355 1.730 ;
      RECT 239.185 2.740 239.355 6.510 ;
      RECT 239.185 7.520 239.355 11.290 ;
      RECT 239.185 12.300 239.355 16.070 ;
      RECT 239.185 17.080 239.355 20.850 ;
      RECT 239.185 21.860 239.355 25.630 ;
      RECT 239.735 -2.040 239.905 1.730 ;
      RECT 239.735 2.740 239.905 6.510 ;
      RECT 239.735 7.520 239.905 11.290 ;
      RECT 239.735 12.300 239.905 16.070 ;
      RECT 239.735 17.080 239.905 20.850 ;
      RECT 239.735 21.860 239.905 25.630 ;
      RECT 248.465 1.955 251.455 2.285 ;
      RECT 248.465 6.735 251.455 7.065 ;
      RECT 248.465 11.515 251.455 11.845 ;
      RECT 248.465 16.295 251.455 16.625 ;
      RECT 248.465 21.075 251.455 21.405 ;
      RECT 248.465 25.855 251.455 26.185 ;
      RECT 260.015 -2.040 260.185 1.730 ;
      RECT 260.015 2.740 260.185 6.510 ;
      RECT 260.015 7.520 260.185 11.290 ;
      RECT 260.015 12.300 260.185 16.070 ;
      RECT 260.015 17.080 260.185 20.850 ;
      RECT 260.015 21.860 260.185 25.630 ;
      RECT 260.565 -2.040 260.735 1.730 ;
      RECT 260.565 2.740 260.735 6.510 ;
      RECT 260.565 7.520 260.735 11.290 ;
      RECT 260.565 12.300 260.735 16.070 ;
      RECT 260.565 17.080 260.735 20.850 ;
      RECT 260.565 21.860 260.735 25.630 ;
      RECT 269.295 1.955 272.285 2.285 ;
      RECT 269.295 6.735 272.285 7.065 ;
      RECT 269.295 11.515 272.285 11.845 ;
      RECT 269.295 16.295 272.285 16.625 ;
      RECT 269.295 21.075 272.285 21.405 ;
      RECT 269.295 25.855 272.285 26.185 ;
      RECT 280.845 -2.040 281.015 1.730 ;
      RECT 280.845 2.740 281.015 6.510 ;
      RECT 280.845 7.520 281.015 11.290 ;
      RECT 280.845 12.300 281.015 16.070 ;
      RECT 280.845 17.080 281.015 20.850 ;
      RECT 280.845 21.860 281.015 25.630 ;
      RECT 281.330 -2.515 281.830 26.915 ;
    LAYER met1 ;
      RECT -11.040 -3.015 281.330 -2.515 ;
      RECT -11.040 -2.515 -10.540 26.915 ;
      RECT -10.540 26.415 134.395 26.915 ;
      RECT -10.345 -2.155 -10.025 1.845 ;
      RECT -10.345 2.625 -10.025 6.625 ;
      RECT -10.345 7.405 -10.025 11.405 ;
      RECT -10.345 12.185 -10.025 16.185 ;
      RECT -10.345 16.965 -10.025 20.965 ;
      RECT -10.345 21.745 -10.025 25.745 ;
      RECT -1.495 -2.155 1.495 2.265 ;
      RECT -1.495 2.625 1.495 7.045 ;
      RECT -1.495 7.405 1.495 11.825 ;
      RECT -1.495 12.185 1.495 16.605 ;
      RECT -1.495 16.965 1.495 21.385 ;
      RECT -1.495 21.745 1.495 26.165 ;
      RECT 10.025 -2.155 10.345 1.845 ;
      RECT 10.025 2.625 10.345 6.625 ;
      RECT 10.025 7.405 10.345 11.405 ;
      RECT 10.025 12.185 10.345 16.185 ;
      RECT 10.025 16.965 10.345 20.965 ;
      RECT 10.025 21.745 10.345 25.745 ;
      RECT 10.485 -2.155 10.805 1.845 ;
      RECT 10.485 2.625 10.805 6.625 ;
      RECT 10.485 7.405 10.805 11.405 ;
      RECT 10.485 12.185 10.805 16.185 ;
      RECT 10.485 16.965 10.805 20.965 ;
      RECT 10.485 21.745 10.805 25.745 ;
      RECT 19.335 -2.155 22.325 2.265 ;
      RECT 19.335 2.625 22.325 7.045 ;
      RECT 19.335 7.405 22.325 11.825 ;
      RECT 19.335 12.185 22.325 16.605 ;
      RECT 19.335 16.965 22.325 21.385 ;
      RECT 19.335 21.745 22.325 26.165 ;
      RECT 30.855 -2.155 31.175 1.845 ;
      RECT 30.855 2.625 31.175 6.625 ;
      RECT 30.855 7.405 31.175 11.405 ;
      RECT 30.855 12.185 31.175 16.185 ;
      RECT 30.855 16.965 31.175 20.965 ;
      RECT 30.855 21.745 31.175 25.745 ;
      RECT 31.315 -2.155 31.635 1.845 ;
      RECT 31.315 2.625 31.635 6.625 ;
      RECT 31.315 7.405 31.635 11.405 ;
      RECT 31.315 12.185 31.635 16.185 ;
      RECT 31.315 16.965 31.635 20.965 ;
      RECT 31.315 21.745 31.635 25.745 ;
      RECT 40.165 -2.155 43.155 2.265 ;
      RECT 40.165 2.625 43.155 7.045 ;
      RECT 40.165 7.405 43.155 11.825 ;
      RECT 40.165 12.185 43.155 16.605 ;
      RECT 40.165 16.965 43.155 21.385 ;
      RECT 40.165 21.745 43.155 26.165 ;
      RECT 51.685 -2.155 52.005 1.845 ;
      RECT 51.685 2.625 52.005 6.625 ;
      RECT 51.685 7.405 52.005 11.405 ;
      RECT 51.685 12.185 52.005 16.185 ;
      RECT 51.685 16.965 52.005 20.965 ;
      RECT 51.685 21.745 52.005 25.745 ;
      RECT 52.145 -2.155 52.465 1.845 ;
      RECT 52.145 2.625 52.465 6.625 ;
      RECT 52.145 7.405 52.465 11.405 ;
      RECT 52.145 12.185 52.465 16.185 ;
      RECT 52.145 16.965 52.465 20.965 ;
      RECT 52.145 21.745 52.465 25.745 ;
      RECT 60.995 -2.155 63.985 2.265 ;
      RECT 60.995 2.625 63.985 7.045 ;
      RECT 60.995 7.405 63.985 11.825 ;
      RECT 60.995 12.185 63.985 16.605 ;
      RECT 60.995 16.965 63.985 21.385 ;
      RECT 60.995 21.745 63.985 26.165 ;
      RECT 72.515 -2.155 72.835 1.845 ;
      RECT 72.515 2.625 72.835 6.625 ;
      RECT 72.515 7.405 72.835 11.405 ;
      RECT 72.515 12.185 72.835 16.185 ;
      RECT 72.515 16.965 72.835 20.965 ;
      RECT 72.515 21.745 72.835 25.745 ;
      RECT 72.975 -2.155 73.295 1.845 ;
      RECT 72.975 2.625 73.295 6.625 ;
      RECT 72.975 7.405 73.295 11.405 ;
      RECT 72.975 12.185 73.295 16.185 ;
      RECT 72.975 16.965 73.295 20.965 ;
      RECT 72.975 21.745 73.295 25.745 ;
      RECT 81.825 -2.155 84.815 2.265 ;
      RECT 81.825 2.625 84.815 7.045 ;
      RECT 81.825 7.405 84.815 11.825 ;
      RECT 81.825 12.185 84.815 16.605 ;
      RECT 81.825 16.965 84.815 21.385 ;
      RECT 81.825 21.745 84.815 26.165 ;
      RECT 93.345 -2.155 93.665 1.845 ;
      RECT 93.345 2.625 93.665 6.625 ;
      RECT 93.345 7.405 93.665 11.405 ;
      RECT 93.345 12.185 93.665 16.185 ;
      RECT 93.345 16.965 93.665 20.965 ;
      RECT 93.345 21.745 93.665 25.745 ;
      RECT 93.805 -2.155 94.125 1.845 ;
      RECT 93.805 2.625 94.125 6.625 ;
      RECT 93.805 7.405 94.125 11.405 ;
      RECT 93.805 12.185 94.125 16.185 ;
      RECT 93.805 16.965 94.125 20.965 ;
      RECT 93.805 21.745 94.125 25.745 ;
      RECT 102.655 -2.155 105.645 2.265 ;
      RECT 102.655 2.625 105.645 7.045 ;
      RECT 102.655 7.405 105.645 11.825 ;
      RECT 102.655 12.185 105.645 16.605 ;
      RECT 102.655 16.965 105.645 21.385 ;
      RECT 102.655 21.745 105.645 26.165 ;
      RECT 114.175 -2.155 114.495 1.845 ;
      RECT 114.175 2.625 114.495 6.625 ;
      RECT 114.175 7.405 114.495 11.405 ;
      RECT 114.175 12.185 114.495 16.185 ;
      RECT 114.175 16.965 114.495 20.965 ;
      RECT 114.175 21.745 114.495 25.745 ;
      RECT 114.635 -2.155 114.955 1.845 ;
      RECT 114.635 2.625 114.955 6.625 ;
      RECT 114.635 7.405 114.955 11.405 ;
      RECT 114.635 12.185 114.955 16.185 ;
      RECT 114.635 16.965 114.955 20.965 ;
      RECT 114.635 21.745 114.955 25.745 ;
      RECT 123.485 -2.155 126.475 2.265 ;
      RECT 123.485 2.625 126.475 7.045 ;
      RECT 123.485 7.405 126.475 11.825 ;
      RECT 123.485 12.185 126.475 16.605 ;
      RECT 123.485 16.965 126.475 21.385 ;
      RECT 123.485 21.745 126.475 26.165 ;
      RECT 135.005 -2.155 135.325 1.845 ;
      RECT 135.005 2.625 135.325 6.625 ;
      RECT 135.005 7.405 135.325 11.405 ;
      RECT 135.005 12.185 135.325 16.185 ;
      RECT 135.005 16.965 135.325 20.965 ;
      RECT 135.005 21.745 135.325 25.745 ;
      RECT 135.465 -2.155 135.785 1.845 ;
      RECT 135.465 2.625 135.785 6.625 ;
      RECT 135.465 7.405 135.785 11.405 ;
      RECT 135.465 12.185 135.785 16.185 ;
      RECT 135.465 16.965 135.785 20.965 ;
      RECT 135.465 21.745 135.785 25.745 ;
      RECT 136.395 26.415 281.330 26.915 ;
      RECT 144.315 -2.155 147.305 2.265 ;
      RECT 144.315 2.625 147.305 7.045 ;
      RECT 144.315 7.405 147.305 11.825 ;
      RECT 144.315 12.185 147.305 16.605 ;
      RECT 144.315 16.965 147.305 21.385 ;
      RECT 144.315 21.745 147.305 26.165 ;
      RECT 155.835 -2.155 156.155 1.845 ;
      RECT 155.835 2.625 156.155 6.625 ;
      RECT 155.835 7.405 156.155 11.405 ;
      RECT 155.835 12.185 156.155 16.185 ;
      RECT 155.835 16.965 156.155 20.965 ;
      RECT 155.835 21.745 156.155 25.745 ;
      RECT 156.295 -2.155 156.615 1.845 ;
      RECT 156.295 2.625 156.615 6.625 ;
      RECT 156.295 7.405 156.615 11.405 ;
      RECT 156.295 12.185 156.615 16.185 ;
      RECT 156.295 16.965 156.615 20.965 ;
      RECT 156.295 21.745 156.615 25.745 ;
      RECT 165.145 -2.155 168.135 2.265 ;
      RECT 165.145 2.625 168.135 7.045 ;
      RECT 165.145 7.405 168.135 11.825 ;
      RECT 165.145 12.185 168.135 16.605 ;
      RECT 165.145 16.965 168.135 21.385 ;
      RECT 165.145 21.745 168.135 26.165 ;
      RECT 176.665 -2.155 176.985 1.845 ;
      RECT 176.665 2.625 176.985 6.625 ;
      RECT 176.665 7.405 176.985 11.405 ;
      RECT 176.665 12.185 176.985 16.185 ;
      RECT 176.665 16.965 176.985 20.965 ;
      RECT 176.665 21.745 176.985 25.745 ;
      RECT 177.125 -2.155 177.445 1.845 ;
      RECT 177.125 2.625 177.445 6.625 ;
      RECT 177.125 7.405 177.445 11.405 ;
      RECT 177.125 12.185 177.445 16.185 ;
      RECT 177.125 16.965 177.445 20.965 ;
      RECT 177.125 21.745 177.445 25.745 ;
      RECT 185.975 -2.155 188.965 2.265 ;
      RECT 185.975 2.625 188.965 7.045 ;
      RECT 185.975 7.405 188.965 11.825 ;
      RECT 185.975 12.185 188.965 16.605 ;
      RECT 185.975 16.965 188.965 21.385 ;
      RECT 185.975 21.745 188.965 26.165 ;
      RECT 197.495 -2.155 197.815 1.845 ;
      RECT 197.495 2.625 197.815 6.625 ;
      RECT 197.495 7.405 197.815 11.405 ;
      RECT 197.495 12.185 197.815 16.185 ;
      RECT 197.495 16.965 197.815 20.965 ;
      RECT 197.495 21.745 197.815 25.745 ;
      RECT 197.955 -2.155 198.275 1.845 ;
      RECT 197.955 2.625 198.275 6.625 ;
      RECT 197.955 7.405 198.275 11.405 ;
      RECT 197.955 12.185 198.275 16.185 ;
      RECT 197.955 16.965 198.275 20.965 ;
      RECT 197.955 21.745 198.275 25.745 ;
      RECT 206.805 -2.155 209.795 2.265 ;
      RECT 206.805 2.625 209.795 7.045 ;
      RECT 206.805 7.405 209.795 11.825 ;
      RECT 206.805 12.185 209.795 16.605 ;
      RECT 206.805 16.965 209.795 21.385 ;
      RECT 206.805 21.745 209.795 26.165 ;
      RECT 218.325 -2.155 218.645 1.845 ;
      RECT 218.325 2.625 218.645 6.625 ;
      RECT 218.325 7.405 218.645 11.405 ;
      RECT 218.325 12.185 218.645 16.185 ;
      RECT 218.325 16.965 218.645 20.965 ;
      RECT 218.325 21.745 218.645 25.745 ;
      RECT 218.785 -2.155 219.105 1.845 ;
      RECT 218.785 2.625 219.105 6.625 ;
      RECT 218.785 7.405 219.105 11.405 ;
      RECT 218.785 12.185 219.105 16.185 ;
      RECT 218.785 16.965 219.105 20.965 ;
      RECT 218.785 21.745 219.105 25.745 ;
      RECT 227.635 -2.155 230.625 2.265 ;
      RECT 227.635 2.625 230.625 7.045 ;
      RECT 227.635 7.405 230.625 11.825 ;
      RECT 227.635 12.185 230.625 16.605 ;
      RECT 227.635 16.965 230.625 21.385 ;
      RECT 227.635 21.745 230.625 26.165 ;
      RECT 239.155 -2.155 239.475 1.845 ;
      RECT 239.155 2.625 239.475 6.625 ;
      RECT 239.155 7.405 239.475 11.405 ;
      RECT 239.155 12.185 239.475 16.185 ;
      RECT 239.155 16.965 239.475 20.965 ;
      RECT 239.155 21.745 239.475 25.745 ;
      RECT 239.615 -2.155 239.935 1.845 ;
      RECT 239.615 2.625 239.935 6.625 ;
      RECT 239.615 7.405 239.935 11.405 ;
      RECT 239.615 12.185 239.935 16.185 ;
      RECT 239.615 16.965 239.935 20.965 ;
      RECT 239.615 21.745 239.935 25.745 ;
      RECT 248.465 -2.155 251.455 2.265 ;
      RECT 248.465 2.625 251.455 7.045 ;
      RECT 248.465 7.405 251.455 11.825 ;
      RECT 248.465 12.185 251.455 16.605 ;
      RECT 248.465 16.965 251.455 21.385 ;
      RECT 248.465 21.745 251.455 26.165 ;
      RECT 259.985 -2.155 260.305 1.845 ;
      RECT 259.985 2.625 260.305 6.625 ;
      RECT 259.985 7.405 260.305 11.405 ;
      RECT 259.985 12.185 260.305 16.185 ;
      RECT 259.985 16.965 260.305 20.965 ;
      RECT 259.985 21.745 260.305 25.745 ;
      RECT 260.445 -2.155 260.765 1.845 ;
      RECT 260.445 2.625 260.765 6.625 ;
      RECT 260.445 7.405 260.765 11.405 ;
      RECT 260.445 12.185 260.765 16.185 ;
      RECT 260.445 16.965 260.765 20.965 ;
      RECT 260.445 21.745 260.765 25.745 ;
      RECT 269.295 -2.155 272.285 2.265 ;
      RECT 269.295 2.625 272.285 7.045 ;
      RECT 269.295 7.405 272.285 11.825 ;
      RECT 269.295 12.185 272.285 16.605 ;
      RECT 269.295 16.965 272.285 21.385 ;
      RECT 269.295 21.745 272.285 26.165 ;
      RECT 280.815 -2.155 281.135 1.845 ;
      RECT 280.815 2.625 281.135 6.625 ;
      RECT 280.815 7.405 281.135 11.405 ;
      RECT 280.815 12.185 281.135 16.185 ;
      RECT 280.815 16.965 281.135 20.965 ;
      RECT 280.815 21.745 281.135 25.745 ;
      RECT 281.330 -3.015 281.830 26.915 ;
    LAYER met2 ;
      RECT -14.940 2.655 -14.825 2.915 ;
      RECT -14.940 7.435 -14.825 7.695 ;
      RECT -14.940 12.215 -14.825 12.475 ;
      RECT -14.940 16.995 -14.825 17.255 ;
      RECT -14.825 2.645 -14.455 2.925 ;
      RECT -14.825 7.425 -14.455 7.705 ;
      RECT -14.825 12.205 -14.455 12.485 ;
      RECT -14.825 16.985 -14.455 17.265 ;
      RECT -14.455 2.655 260.305 2.915 ;
      RECT -14.455 7.435 260.305 7.695 ;
      RECT -14.455 12.215 260.305 12.475 ;
      RECT -14.455 16.995 260.305 17.255 ;
      RECT -13.640 3.115 -13.525 3.375 ;
      RECT -13.640 7.895 -13.525 8.155 ;
      RECT -13.640 12.675 -13.525 12.935 ;
      RECT -13.640 17.455 -13.525 17.715 ;
      RECT -13.525 3.105 -13.155 3.385 ;
      RECT -13.525 7.885 -13.155 8.165 ;
      RECT -13.525 12.665 -13.155 12.945 ;
      RECT -13.525 17.445 -13.155 17.725 ;
      RECT -13.155 3.115 230.625 3.375 ;
      RECT -13.155 7.895 239.475 8.155 ;
      RECT -13.155 12.675 230.625 12.935 ;
      RECT -13.155 17.455 239.475 17.715 ;
      RECT -12.340 3.575 -12.225 3.835 ;
      RECT -12.340 8.355 -12.225 8.615 ;
      RECT -12.340 13.135 -12.225 13.395 ;
      RECT -12.340 17.915 -12.225 18.175 ;
      RECT -12.225 3.565 -11.855 3.845 ;
      RECT -12.225 8.345 -11.855 8.625 ;
      RECT -12.225 13.125 -11.855 13.405 ;
      RECT -12.225 17.905 -11.855 18.185 ;
      RECT -11.855 3.575 251.455 3.835 ;
      RECT -11.855 8.355 251.455 8.615 ;
      RECT -11.855 13.135 251.455 13.395 ;
      RECT -11.855 17.915 251.455 18.175 ;
      RECT -11.040 -2.125 281.135 -1.865 ;
      RECT -11.040 4.035 281.135 4.295 ;
      RECT -11.040 8.815 281.135 9.075 ;
      RECT -11.040 13.595 281.135 13.855 ;
      RECT -11.040 18.375 281.135 18.635 ;
      RECT -11.040 21.775 281.135 22.035 ;
    LAYER met3 ;
      RECT -14.940 2.620 -14.340 16.690 ;
      RECT -13.640 3.080 -13.040 17.150 ;
      RECT -12.340 3.540 -11.740 17.610 ;
  END
END ota_nload

END LIBRARY
