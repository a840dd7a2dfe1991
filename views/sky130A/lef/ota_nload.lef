VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ota_nload
  CLASS BLOCK ;
  FOREIGN ota_nload ;
  ORIGIN 8.940 2.140 ;
  SIZE 128.895 BY 18.180 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -6.340 10.530 -5.740 11.130 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -7.640 10.110 -7.040 10.710 ;
    END
  END DB
  PIN DC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -8.940 9.690 -8.340 10.290 ;
    END
  END DC
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 56.395 15.415 58.395 15.915 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -5.040 -2.015 119.830 -1.515 ;
      RECT -5.040 -1.515 -4.540 15.415 ;
      RECT -5.040 15.415 119.330 15.915 ;
      RECT -4.225 -1.170 -4.055 0.860 ;
      RECT -4.225 1.610 -4.055 3.640 ;
      RECT -4.225 4.390 -4.055 6.420 ;
      RECT -4.225 7.170 -4.055 9.200 ;
      RECT -4.225 9.950 -4.055 11.980 ;
      RECT -4.225 12.730 -4.055 14.760 ;
      RECT -1.495 0.955 1.495 1.285 ;
      RECT -1.495 3.735 1.495 4.065 ;
      RECT -1.495 6.515 1.495 6.845 ;
      RECT -1.495 9.295 1.495 9.625 ;
      RECT -1.495 12.075 1.495 12.405 ;
      RECT -1.495 14.855 1.495 15.185 ;
      RECT 4.055 -1.170 4.225 0.860 ;
      RECT 4.055 1.610 4.225 3.640 ;
      RECT 4.055 4.390 4.225 6.420 ;
      RECT 4.055 7.170 4.225 9.200 ;
      RECT 4.055 9.950 4.225 11.980 ;
      RECT 4.055 12.730 4.225 14.760 ;
      RECT 4.605 -1.170 4.775 0.860 ;
      RECT 4.605 1.610 4.775 3.640 ;
      RECT 4.605 4.390 4.775 6.420 ;
      RECT 4.605 7.170 4.775 9.200 ;
      RECT 4.605 9.950 4.775 11.980 ;
      RECT 4.605 12.730 4.775 14.760 ;
      RECT 7.335 0.955 10.325 1.285 ;
      RECT 7.335 3.735 10.325 4.065 ;
      RECT 7.335 6.515 10.325 6.845 ;
      RECT 7.335 9.295 10.325 9.625 ;
      RECT 7.335 12.075 10.325 12.405 ;
      RECT 7.335 14.855 10.325 15.185 ;
      RECT 12.885 -1.170 13.055 0.860 ;
      RECT 12.885 1.610 13.055 3.640 ;
      RECT 12.885 4.390 13.055 6.420 ;
      RECT 12.885 7.170 13.055 9.200 ;
      RECT 12.885 9.950 13.055 11.980 ;
      RECT 12.885 12.730 13.055 14.760 ;
      RECT 13.435 -1.170 13.605 0.860 ;
      RECT 13.435 1.610 13.605 3.640 ;
      RECT 13.435 4.390 13.605 6.420 ;
      RECT 13.435 7.170 13.605 9.200 ;
      RECT 13.435 9.950 13.605 11.980 ;
      RECT 13.435 12.730 13.605 14.760 ;
      RECT 16.165 0.955 19.155 1.285 ;
      RECT 16.165 3.735 19.155 4.065 ;
      RECT 16.165 6.515 19.155 6.845 ;
      RECT 16.165 9.295 19.155 9.625 ;
      RECT 16.165 12.075 19.155 12.405 ;
      RECT 16.165 14.855 19.155 15.185 ;
      RECT 21.715 -1.170 21.885 0.860 ;
      RECT 21.715 1.610 21.885 3.640 ;
      RECT 21.715 4.390 21.885 6.420 ;
      RECT 21.715 7.170 21.885 9.200 ;
      RECT 21.715 9.950 21.885 11.980 ;
      RECT 21.715 12.730 21.885 14.760 ;
      RECT 22.265 -1.170 22.435 0.860 ;
      RECT 22.265 1.610 22.435 3.640 ;
      RECT 22.265 4.390 22.435 6.420 ;
      RECT 22.265 7.170 22.435 9.200 ;
      RECT 22.265 9.950 22.435 11.980 ;
      RECT 22.265 12.730 22.435 14.760 ;
      RECT 24.995 0.955 27.985 1.285 ;
      RECT 24.995 3.735 27.985 4.065 ;
      RECT 24.995 6.515 27.985 6.845 ;
      RECT 24.995 9.295 27.985 9.625 ;
      RECT 24.995 12.075 27.985 12.405 ;
      RECT 24.995 14.855 27.985 15.185 ;
      RECT 30.545 -1.170 30.715 0.860 ;
      RECT 30.545 1.610 30.715 3.640 ;
      RECT 30.545 4.390 30.715 6.420 ;
      RECT 30.545 7.170 30.715 9.200 ;
      RECT 30.545 9.950 30.715 11.980 ;
      RECT 30.545 12.730 30.715 14.760 ;
      RECT 31.095 -1.170 31.265 0.860 ;
      RECT 31.095 1.610 31.265 3.640 ;
      RECT 31.095 4.390 31.265 6.420 ;
      RECT 31.095 7.170 31.265 9.200 ;
      RECT 31.095 9.950 31.265 11.980 ;
      RECT 31.095 12.730 31.265 14.760 ;
      RECT 33.825 0.955 36.815 1.285 ;
      RECT 33.825 3.735 36.815 4.065 ;
      RECT 33.825 6.515 36.815 6.845 ;
      RECT 33.825 9.295 36.815 9.625 ;
      RECT 33.825 12.075 36.815 12.405 ;
      RECT 33.825 14.855 36.815 15.185 ;
      RECT 39.375 -1.170 39.545 0.860 ;
      RECT 39.375 1.610 39.545 3.640 ;
      RECT 39.375 4.390 39.545 6.420 ;
      RECT 39.375 7.170 39.545 9.200 ;
      RECT 39.375 9.950 39.545 11.980 ;
      RECT 39.375 12.730 39.545 14.760 ;
      RECT 39.925 -1.170 40.095 0.860 ;
      RECT 39.925 1.610 40.095 3.640 ;
      RECT 39.925 4.390 40.095 6.420 ;
      RECT 39.925 7.170 40.095 9.200 ;
      RECT 39.925 9.950 40.095 11.980 ;
      RECT 39.925 12.730 40.095 14.760 ;
      RECT 42.655 0.955 45.645 1.285 ;
      RECT 42.655 3.735 45.645 4.065 ;
      RECT 42.655 6.515 45.645 6.845 ;
      RECT 42.655 9.295 45.645 9.625 ;
      RECT 42.655 12.075 45.645 12.405 ;
      RECT 42.655 14.855 45.645 15.185 ;
      RECT 48.205 -1.170 48.375 0.860 ;
      RECT 48.205 1.610 48.375 3.640 ;
      RECT 48.205 4.390 48.375 6.420 ;
      RECT 48.205 7.170 48.375 9.200 ;
      RECT 48.205 9.950 48.375 11.980 ;
      RECT 48.205 12.730 48.375 14.760 ;
      RECT 48.755 -1.170 48.925 0.860 ;
      RECT 48.755 1.610 48.925 3.640 ;
      RECT 48.755 4.390 48.925 6.420 ;
      RECT 48.755 7.170 48.925 9.200 ;
      RECT 48.755 9.950 48.925 11.980 ;
      RECT 48.755 12.730 48.925 14.760 ;
      RECT 51.485 0.955 54.475 1.285 ;
      RECT 51.485 3.735 54.475 4.065 ;
      RECT 51.485 6.515 54.475 6.845 ;
      RECT 51.485 9.295 54.475 9.625 ;
      RECT 51.485 12.075 54.475 12.405 ;
      RECT 51.485 14.855 54.475 15.185 ;
      RECT 57.035 -1.170 57.205 0.860 ;
      RECT 57.035 1.610 57.205 3.640 ;
      RECT 57.035 4.390 57.205 6.420 ;
      RECT 57.035 7.170 57.205 9.200 ;
      RECT 57.035 9.950 57.205 11.980 ;
      RECT 57.035 12.730 57.205 14.760 ;
      RECT 57.585 -1.170 57.755 0.860 ;
      RECT 57.585 1.610 57.755 3.640 ;
      RECT 57.585 4.390 57.755 6.420 ;
      RECT 57.585 7.170 57.755 9.200 ;
      RECT 57.585 9.950 57.755 11.980 ;
      RECT 57.585 12.730 57.755 14.760 ;
      RECT 60.315 0.955 63.305 1.285 ;
      RECT 60.315 3.735 63.305 4.065 ;
      RECT 60.315 6.515 63.305 6.845 ;
      RECT 60.315 9.295 63.305 9.625 ;
      RECT 60.315 12.075 63.305 12.405 ;
      RECT 60.315 14.855 63.305 15.185 ;
      RECT 65.865 -1.170 66.035 0.860 ;
      RECT 65.865 1.610 66.035 3.640 ;
      RECT 65.865 4.390 66.035 6.420 ;
      RECT 65.865 7.170 66.035 9.200 ;
      RECT 65.865 9.950 66.035 11.980 ;
      RECT 65.865 12.730 66.035 14.760 ;
      RECT 66.415 -1.170 66.585 0.860 ;
      RECT 66.415 1.610 66.585 3.640 ;
      RECT 66.415 4.390 66.585 6.420 ;
      RECT 66.415 7.170 66.585 9.200 ;
      RECT 66.415 9.950 66.585 11.980 ;
      RECT 66.415 12.730 66.585 14.760 ;
      RECT 69.145 0.955 72.135 1.285 ;
      RECT 69.145 3.735 72.135 4.065 ;
      RECT 69.145 6.515 72.135 6.845 ;
      RECT 69.145 9.295 72.135 9.625 ;
      RECT 69.145 12.075 72.135 12.405 ;
      RECT 69.145 14.855 72.135 15.185 ;
      RECT 74.695 -1.170 74.865 0.860 ;
      RECT 74.695 1.610 74.865 3.640 ;
      RECT 74.695 4.390 74.865 6.420 ;
      RECT 74.695 7.170 74.865 9.200 ;
      RECT 74.695 9.950 74.865 11.980 ;
      RECT 74.695 12.730 74.865 14.760 ;
      RECT 75.245 -1.170 75.415 0.860 ;
      RECT 75.245 1.610 75.415 3.640 ;
      RECT 75.245 4.390 75.415 6.420 ;
      RECT 75.245 7.170 75.415 9.200 ;
      RECT 75.245 9.950 75.415 11.980 ;
      RECT 75.245 12.730 75.415 14.760 ;
      RECT 77.975 0.955 80.965 1.285 ;
      RECT 77.975 3.735 80.965 4.065 ;
      RECT 77.975 6.515 80.965 6.845 ;
      RECT 77.975 9.295 80.965 9.625 ;
      RECT 77.975 12.075 80.965 12.405 ;
      RECT 77.975 14.855 80.965 15.185 ;
      RECT 83.525 -1.170 83.695 0.860 ;
      RECT 83.525 1.610 83.695 3.640 ;
      RECT 83.525 4.390 83.695 6.420 ;
      RECT 83.525 7.170 83.695 9.200 ;
      RECT 83.525 9.950 83.695 11.980 ;
      RECT 83.525 12.730 83.695 14.760 ;
      RECT 84.075 -1.170 84.245 0.860 ;
      RECT 84.075 1.610 84.245 3.640 ;
      RECT 84.075 4.390 84.245 6.420 ;
      RECT 84.075 7.170 84.245 9.200 ;
      RECT 84.075 9.950 84.245 11.980 ;
      RECT 84.075 12.730 84.245 14.760 ;
      RECT 86.805 0.955 89.795 1.285 ;
      RECT 86.805 3.735 89.795 4.065 ;
      RECT 86.805 6.515 89.795 6.845 ;
      RECT 86.805 9.295 89.795 9.625 ;
      RECT 86.805 12.075 89.795 12.405 ;
      RECT 86.805 14.855 89.795 15.185 ;
      RECT 92.355 -1.170 92.525 0.860 ;
      RECT 92.355 1.610 92.525 3.640 ;
      RECT 92.355 4.390 92.525 6.420 ;
      RECT 92.355 7.170 92.525 9.200 ;
      RECT 92.355 9.950 92.525 11.980 ;
      RECT 92.355 12.730 92.525 14.760 ;
      RECT 92.905 -1.170 93.075 0.860 ;
      RECT 92.905 1.610 93.075 3.640 ;
      RECT 92.905 4.390 93.075 6.420 ;
      RECT 92.905 7.170 93.075 9.200 ;
      RECT 92.905 9.950 93.075 11.980 ;
      RECT 92.905 12.730 93.075 14.760 ;
      RECT 95.635 0.955 98.625 1.285 ;
      RECT 95.635 3.735 98.625 4.065 ;
      RECT 95.635 6.515 98.625 6.845 ;
      RECT 95.635 9.295 98.625 9.625 ;
      RECT 95.635 12.075 98.625 12.405 ;
      RECT 95.635 14.855 98.625 15.185 ;
      RECT 101.185 -1.170 101.355 0.860 ;
      RECT 101.185 1.610 101.355 3.640 ;
      RECT 101.185 4.390 101.355 6.420 ;
      RECT 101.185 7.170 101.355 9.200 ;
      RECT 101.185 9.950 101.355 11.980 ;
      RECT 101.185 12.730 101.355 14.760 ;
      RECT 101.735 -1.170 101.905 0.860 ;
      RECT 101.735 1.610 101.905 3.640 ;
      RECT 101.735 4.390 101.905 6.420 ;
      RECT 101.735 7.170 101.905 9.200 ;
      RECT 101.735 9.950 101.905 11.980 ;
      RECT 101.735 12.730 101.905 14.760 ;
      RECT 104.465 0.955 107.455 1.285 ;
      RECT 104.465 3.735 107.455 4.065 ;
      RECT 104.465 6.515 107.455 6.845 ;
      RECT 104.465 9.295 107.455 9.625 ;
      RECT 104.465 12.075 107.455 12.405 ;
      RECT 104.465 14.855 107.455 15.185 ;
      RECT 110.015 -1.170 110.185 0.860 ;
      RECT 110.015 1.610 110.185 3.640 ;
      RECT 110.015 4.390 110.185 6.420 ;
      RECT 110.015 7.170 110.185 9.200 ;
      RECT 110.015 9.950 110.185 11.980 ;
      RECT 110.015 12.730 110.185 14.760 ;
      RECT 110.565 -1.170 110.735 0.860 ;
      RECT 110.565 1.610 110.735 3.640 ;
      RECT 110.565 4.390 110.735 6.420 ;
      RECT 110.565 7.170 110.735 9.200 ;
      RECT 110.565 9.950 110.735 11.980 ;
      RECT 110.565 12.730 110.735 14.760 ;
      RECT 113.295 0.955 116.285 1.285 ;
      RECT 113.295 3.735 116.285 4.065 ;
      RECT 113.295 6.515 116.285 6.845 ;
      RECT 113.295 9.295 116.285 9.625 ;
      RECT 113.295 12.075 116.285 12.405 ;
      RECT 113.295 14.855 116.285 15.185 ;
      RECT 118.845 -1.170 119.015 0.860 ;
      RECT 118.845 1.610 119.015 3.640 ;
      RECT 118.845 4.390 119.015 6.420 ;
      RECT 118.845 7.170 119.015 9.200 ;
      RECT 118.845 9.950 119.015 11.980 ;
      RECT 118.845 12.730 119.015 14.760 ;
      RECT 119.330 -1.515 119.830 15.915 ;
    LAYER met1 ;
      RECT -5.040 -2.015 119.330 -1.515 ;
      RECT -5.040 -1.515 -4.540 15.915 ;
      RECT -4.540 15.415 56.395 15.915 ;
      RECT -4.345 -1.155 -4.025 0.845 ;
      RECT -4.345 1.625 -4.025 3.625 ;
      RECT -4.345 4.405 -4.025 6.405 ;
      RECT -4.345 7.185 -4.025 9.185 ;
      RECT -4.345 9.965 -4.025 11.965 ;
      RECT -4.345 12.745 -4.025 14.745 ;
      RECT -1.495 -1.155 1.495 1.265 ;
      RECT -1.495 1.625 1.495 4.045 ;
      RECT -1.495 4.405 1.495 6.825 ;
      RECT -1.495 7.185 1.495 9.605 ;
      RECT -1.495 9.965 1.495 12.385 ;
      RECT -1.495 12.745 1.495 15.165 ;
      RECT 4.025 -1.155 4.345 0.845 ;
      RECT 4.025 1.625 4.345 3.625 ;
      RECT 4.025 4.405 4.345 6.405 ;
      RECT 4.025 7.185 4.345 9.185 ;
      RECT 4.025 9.965 4.345 11.965 ;
      RECT 4.025 12.745 4.345 14.745 ;
      RECT 4.485 -1.155 4.805 0.845 ;
      RECT 4.485 1.625 4.805 3.625 ;
      RECT 4.485 4.405 4.805 6.405 ;
      RECT 4.485 7.185 4.805 9.185 ;
      RECT 4.485 9.965 4.805 11.965 ;
      RECT 4.485 12.745 4.805 14.745 ;
      RECT 7.335 -1.155 10.325 1.265 ;
      RECT 7.335 1.625 10.325 4.045 ;
      RECT 7.335 4.405 10.325 6.825 ;
      RECT 7.335 7.185 10.325 9.605 ;
      RECT 7.335 9.965 10.325 12.385 ;
      RECT 7.335 12.745 10.325 15.165 ;
      RECT 12.855 -1.155 13.175 0.845 ;
      RECT 12.855 1.625 13.175 3.625 ;
      RECT 12.855 4.405 13.175 6.405 ;
      RECT 12.855 7.185 13.175 9.185 ;
      RECT 12.855 9.965 13.175 11.965 ;
      RECT 12.855 12.745 13.175 14.745 ;
      RECT 13.315 -1.155 13.635 0.845 ;
      RECT 13.315 1.625 13.635 3.625 ;
      RECT 13.315 4.405 13.635 6.405 ;
      RECT 13.315 7.185 13.635 9.185 ;
      RECT 13.315 9.965 13.635 11.965 ;
      RECT 13.315 12.745 13.635 14.745 ;
      RECT 16.165 -1.155 19.155 1.265 ;
      RECT 16.165 1.625 19.155 4.045 ;
      RECT 16.165 4.405 19.155 6.825 ;
      RECT 16.165 7.185 19.155 9.605 ;
      RECT 16.165 9.965 19.155 12.385 ;
      RECT 16.165 12.745 19.155 15.165 ;
      RECT 21.685 -1.155 22.005 0.845 ;
      RECT 21.685 1.625 22.005 3.625 ;
      RECT 21.685 4.405 22.005 6.405 ;
      RECT 21.685 7.185 22.005 9.185 ;
      RECT 21.685 9.965 22.005 11.965 ;
      RECT 21.685 12.745 22.005 14.745 ;
      RECT 22.145 -1.155 22.465 0.845 ;
      RECT 22.145 1.625 22.465 3.625 ;
      RECT 22.145 4.405 22.465 6.405 ;
      RECT 22.145 7.185 22.465 9.185 ;
      RECT 22.145 9.965 22.465 11.965 ;
      RECT 22.145 12.745 22.465 14.745 ;
      RECT 24.995 -1.155 27.985 1.265 ;
      RECT 24.995 1.625 27.985 4.045 ;
      RECT 24.995 4.405 27.985 6.825 ;
      RECT 24.995 7.185 27.985 9.605 ;
      RECT 24.995 9.965 27.985 12.385 ;
      RECT 24.995 12.745 27.985 15.165 ;
      RECT 30.515 -1.155 30.835 0.845 ;
      RECT 30.515 1.625 30.835 3.625 ;
      RECT 30.515 4.405 30.835 6.405 ;
      RECT 30.515 7.185 30.835 9.185 ;
      RECT 30.515 9.965 30.835 11.965 ;
      RECT 30.515 12.745 30.835 14.745 ;
      RECT 30.975 -1.155 31.295 0.845 ;
      RECT 30.975 1.625 31.295 3.625 ;
      RECT 30.975 4.405 31.295 6.405 ;
      RECT 30.975 7.185 31.295 9.185 ;
      RECT 30.975 9.965 31.295 11.965 ;
      RECT 30.975 12.745 31.295 14.745 ;
      RECT 33.825 -1.155 36.815 1.265 ;
      RECT 33.825 1.625 36.815 4.045 ;
      RECT 33.825 4.405 36.815 6.825 ;
      RECT 33.825 7.185 36.815 9.605 ;
      RECT 33.825 9.965 36.815 12.385 ;
      RECT 33.825 12.745 36.815 15.165 ;
      RECT 39.345 -1.155 39.665 0.845 ;
      RECT 39.345 1.625 39.665 3.625 ;
      RECT 39.345 4.405 39.665 6.405 ;
      RECT 39.345 7.185 39.665 9.185 ;
      RECT 39.345 9.965 39.665 11.965 ;
      RECT 39.345 12.745 39.665 14.745 ;
      RECT 39.805 -1.155 40.125 0.845 ;
      RECT 39.805 1.625 40.125 3.625 ;
      RECT 39.805 4.405 40.125 6.405 ;
      RECT 39.805 7.185 40.125 9.185 ;
      RECT 39.805 9.965 40.125 11.965 ;
      RECT 39.805 12.745 40.125 14.745 ;
      RECT 42.655 -1.155 45.645 1.265 ;
      RECT 42.655 1.625 45.645 4.045 ;
      RECT 42.655 4.405 45.645 6.825 ;
      RECT 42.655 7.185 45.645 9.605 ;
      RECT 42.655 9.965 45.645 12.385 ;
      RECT 42.655 12.745 45.645 15.165 ;
      RECT 48.175 -1.155 48.495 0.845 ;
      RECT 48.175 1.625 48.495 3.625 ;
      RECT 48.175 4.405 48.495 6.405 ;
      RECT 48.175 7.185 48.495 9.185 ;
      RECT 48.175 9.965 48.495 11.965 ;
      RECT 48.175 12.745 48.495 14.745 ;
      RECT 48.635 -1.155 48.955 0.845 ;
      RECT 48.635 1.625 48.955 3.625 ;
      RECT 48.635 4.405 48.955 6.405 ;
      RECT 48.635 7.185 48.955 9.185 ;
      RECT 48.635 9.965 48.955 11.965 ;
      RECT 48.635 12.745 48.955 14.745 ;
      RECT 51.485 -1.155 54.475 1.265 ;
      RECT 51.485 1.625 54.475 4.045 ;
      RECT 51.485 4.405 54.475 6.825 ;
      RECT 51.485 7.185 54.475 9.605 ;
      RECT 51.485 9.965 54.475 12.385 ;
      RECT 51.485 12.745 54.475 15.165 ;
      RECT 57.005 -1.155 57.325 0.845 ;
      RECT 57.005 1.625 57.325 3.625 ;
      RECT 57.005 4.405 57.325 6.405 ;
      RECT 57.005 7.185 57.325 9.185 ;
      RECT 57.005 9.965 57.325 11.965 ;
      RECT 57.005 12.745 57.325 14.745 ;
      RECT 57.465 -1.155 57.785 0.845 ;
      RECT 57.465 1.625 57.785 3.625 ;
      RECT 57.465 4.405 57.785 6.405 ;
      RECT 57.465 7.185 57.785 9.185 ;
      RECT 57.465 9.965 57.785 11.965 ;
      RECT 57.465 12.745 57.785 14.745 ;
      RECT 58.395 15.415 119.330 15.915 ;
      RECT 60.315 -1.155 63.305 1.265 ;
      RECT 60.315 1.625 63.305 4.045 ;
      RECT 60.315 4.405 63.305 6.825 ;
      RECT 60.315 7.185 63.305 9.605 ;
      RECT 60.315 9.965 63.305 12.385 ;
      RECT 60.315 12.745 63.305 15.165 ;
      RECT 65.835 -1.155 66.155 0.845 ;
      RECT 65.835 1.625 66.155 3.625 ;
      RECT 65.835 4.405 66.155 6.405 ;
      RECT 65.835 7.185 66.155 9.185 ;
      RECT 65.835 9.965 66.155 11.965 ;
      RECT 65.835 12.745 66.155 14.745 ;
      RECT 66.295 -1.155 66.615 0.845 ;
      RECT 66.295 1.625 66.615 3.625 ;
      RECT 66.295 4.405 66.615 6.405 ;
      RECT 66.295 7.185 66.615 9.185 ;
      RECT 66.295 9.965 66.615 11.965 ;
      RECT 66.295 12.745 66.615 14.745 ;
      RECT 69.145 -1.155 72.135 1.265 ;
      RECT 69.145 1.625 72.135 4.045 ;
      RECT 69.145 4.405 72.135 6.825 ;
      RECT 69.145 7.185 72.135 9.605 ;
      RECT 69.145 9.965 72.135 12.385 ;
      RECT 69.145 12.745 72.135 15.165 ;
      RECT 74.665 -1.155 74.985 0.845 ;
      RECT 74.665 1.625 74.985 3.625 ;
      RECT 74.665 4.405 74.985 6.405 ;
      RECT 74.665 7.185 74.985 9.185 ;
      RECT 74.665 9.965 74.985 11.965 ;
      RECT 74.665 12.745 74.985 14.745 ;
      RECT 75.125 -1.155 75.445 0.845 ;
      RECT 75.125 1.625 75.445 3.625 ;
      RECT 75.125 4.405 75.445 6.405 ;
      RECT 75.125 7.185 75.445 9.185 ;
      RECT 75.125 9.965 75.445 11.965 ;
      RECT 75.125 12.745 75.445 14.745 ;
      RECT 77.975 -1.155 80.965 1.265 ;
      RECT 77.975 1.625 80.965 4.045 ;
      RECT 77.975 4.405 80.965 6.825 ;
      RECT 77.975 7.185 80.965 9.605 ;
      RECT 77.975 9.965 80.965 12.385 ;
      RECT 77.975 12.745 80.965 15.165 ;
      RECT 83.495 -1.155 83.815 0.845 ;
      RECT 83.495 1.625 83.815 3.625 ;
      RECT 83.495 4.405 83.815 6.405 ;
      RECT 83.495 7.185 83.815 9.185 ;
      RECT 83.495 9.965 83.815 11.965 ;
      RECT 83.495 12.745 83.815 14.745 ;
      RECT 83.955 -1.155 84.275 0.845 ;
      RECT 83.955 1.625 84.275 3.625 ;
      RECT 83.955 4.405 84.275 6.405 ;
      RECT 83.955 7.185 84.275 9.185 ;
      RECT 83.955 9.965 84.275 11.965 ;
      RECT 83.955 12.745 84.275 14.745 ;
      RECT 86.805 -1.155 89.795 1.265 ;
      RECT 86.805 1.625 89.795 4.045 ;
      RECT 86.805 4.405 89.795 6.825 ;
      RECT 86.805 7.185 89.795 9.605 ;
      RECT 86.805 9.965 89.795 12.385 ;
      RECT 86.805 12.745 89.795 15.165 ;
      RECT 92.325 -1.155 92.645 0.845 ;
      RECT 92.325 1.625 92.645 3.625 ;
      RECT 92.325 4.405 92.645 6.405 ;
      RECT 92.325 7.185 92.645 9.185 ;
      RECT 92.325 9.965 92.645 11.965 ;
      RECT 92.325 12.745 92.645 14.745 ;
      RECT 92.785 -1.155 93.105 0.845 ;
      RECT 92.785 1.625 93.105 3.625 ;
      RECT 92.785 4.405 93.105 6.405 ;
      RECT 92.785 7.185 93.105 9.185 ;
      RECT 92.785 9.965 93.105 11.965 ;
      RECT 92.785 12.745 93.105 14.745 ;
      RECT 95.635 -1.155 98.625 1.265 ;
      RECT 95.635 1.625 98.625 4.045 ;
      RECT 95.635 4.405 98.625 6.825 ;
      RECT 95.635 7.185 98.625 9.605 ;
      RECT 95.635 9.965 98.625 12.385 ;
      RECT 95.635 12.745 98.625 15.165 ;
      RECT 101.155 -1.155 101.475 0.845 ;
      RECT 101.155 1.625 101.475 3.625 ;
      RECT 101.155 4.405 101.475 6.405 ;
      RECT 101.155 7.185 101.475 9.185 ;
      RECT 101.155 9.965 101.475 11.965 ;
      RECT 101.155 12.745 101.475 14.745 ;
      RECT 101.615 -1.155 101.935 0.845 ;
      RECT 101.615 1.625 101.935 3.625 ;
      RECT 101.615 4.405 101.935 6.405 ;
      RECT 101.615 7.185 101.935 9.185 ;
      RECT 101.615 9.965 101.935 11.965 ;
      RECT 101.615 12.745 101.935 14.745 ;
      RECT 104.465 -1.155 107.455 1.265 ;
      RECT 104.465 1.625 107.455 4.045 ;
      RECT 104.465 4.405 107.455 6.825 ;
      RECT 104.465 7.185 107.455 9.605 ;
      RECT 104.465 9.965 107.455 12.385 ;
      RECT 104.465 12.745 107.455 15.165 ;
      RECT 109.985 -1.155 110.305 0.845 ;
      RECT 109.985 1.625 110.305 3.625 ;
      RECT 109.985 4.405 110.305 6.405 ;
      RECT 109.985 7.185 110.305 9.185 ;
      RECT 109.985 9.965 110.305 11.965 ;
      RECT 109.985 12.745 110.305 14.745 ;
      RECT 110.445 -1.155 110.765 0.845 ;
      RECT 110.445 1.625 110.765 3.625 ;
      RECT 110.445 4.405 110.765 6.405 ;
      RECT 110.445 7.185 110.765 9.185 ;
      RECT 110.445 9.965 110.765 11.965 ;
      RECT 110.445 12.745 110.765 14.745 ;
      RECT 113.295 -1.155 116.285 1.265 ;
      RECT 113.295 1.625 116.285 4.045 ;
      RECT 113.295 4.405 116.285 6.825 ;
      RECT 113.295 7.185 116.285 9.605 ;
      RECT 113.295 9.965 116.285 12.385 ;
      RECT 113.295 12.745 116.285 15.165 ;
      RECT 118.815 -1.155 119.135 0.845 ;
      RECT 118.815 1.625 119.135 3.625 ;
      RECT 118.815 4.405 119.135 6.405 ;
      RECT 118.815 7.185 119.135 9.185 ;
      RECT 118.815 9.965 119.135 11.965 ;
      RECT 118.815 12.745 119.135 14.745 ;
      RECT 119.330 -2.015 119.830 15.915 ;
    LAYER met2 ;
      RECT -8.940 1.655 -8.825 1.915 ;
      RECT -8.940 4.435 -8.825 4.695 ;
      RECT -8.940 7.215 -8.825 7.475 ;
      RECT -8.940 9.995 -8.825 10.255 ;
      RECT -8.825 1.645 -8.455 1.925 ;
      RECT -8.825 4.425 -8.455 4.705 ;
      RECT -8.825 7.205 -8.455 7.485 ;
      RECT -8.825 9.985 -8.455 10.265 ;
      RECT -8.455 1.655 110.305 1.915 ;
      RECT -8.455 4.435 110.305 4.695 ;
      RECT -8.455 7.215 110.305 7.475 ;
      RECT -8.455 9.995 110.305 10.255 ;
      RECT -7.640 2.075 -7.525 2.335 ;
      RECT -7.640 4.855 -7.525 5.115 ;
      RECT -7.640 7.635 -7.525 7.895 ;
      RECT -7.640 10.415 -7.525 10.675 ;
      RECT -7.525 2.065 -7.155 2.345 ;
      RECT -7.525 4.845 -7.155 5.125 ;
      RECT -7.525 7.625 -7.155 7.905 ;
      RECT -7.525 10.405 -7.155 10.685 ;
      RECT -7.155 2.075 98.625 2.335 ;
      RECT -7.155 4.855 101.475 5.115 ;
      RECT -7.155 7.635 98.625 7.895 ;
      RECT -7.155 10.415 101.475 10.675 ;
      RECT -6.340 2.495 -6.225 2.755 ;
      RECT -6.340 5.275 -6.225 5.535 ;
      RECT -6.340 8.055 -6.225 8.315 ;
      RECT -6.340 10.835 -6.225 11.095 ;
      RECT -6.225 2.485 -5.855 2.765 ;
      RECT -6.225 5.265 -5.855 5.545 ;
      RECT -6.225 8.045 -5.855 8.325 ;
      RECT -6.225 10.825 -5.855 11.105 ;
      RECT -5.855 2.495 107.455 2.755 ;
      RECT -5.855 5.275 107.455 5.535 ;
      RECT -5.855 8.055 107.455 8.315 ;
      RECT -5.855 10.835 107.455 11.095 ;
      RECT -5.040 -1.125 119.135 -0.865 ;
      RECT -5.040 2.915 119.135 3.175 ;
      RECT -5.040 5.695 119.135 5.955 ;
      RECT -5.040 8.475 119.135 8.735 ;
      RECT -5.040 11.255 119.135 11.515 ;
      RECT -5.040 12.775 119.135 13.035 ;
    LAYER met3 ;
      RECT -8.940 1.620 -8.340 9.690 ;
      RECT -7.640 2.040 -7.040 10.110 ;
      RECT -6.340 2.460 -5.740 10.530 ;
  END
END ota_nload

END LIBRARY
