VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ota_nload
  CLASS BLOCK ;
  FOREIGN ota_nload ;
  ORIGIN 10.940 2.640 ;
  SIZE 184.895 BY 24.180 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -8.340 14.090 -7.740 14.690 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -9.640 13.650 -9.040 14.250 ;
    END
  END DB
  PIN DC
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -10.940 13.210 -10.340 13.810 ;
    END
  END DC
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 82.395 20.915 84.395 21.415 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -7.040 -2.515 173.830 -2.015 ;
      RECT -7.040 -2.015 -6.540 20.915 ;
      RECT -7.040 20.915 173.330 21.415 ;
      RECT -6.225 -1.510 -6.055 1.200 ;
      RECT -6.225 2.270 -6.055 4.980 ;
      RECT -6.225 6.050 -6.055 8.760 ;
      RECT -6.225 9.830 -6.055 12.540 ;
      RECT -6.225 13.610 -6.055 16.320 ;
      RECT -6.225 17.390 -6.055 20.100 ;
      RECT -1.495 1.455 1.495 1.785 ;
      RECT -1.495 5.235 1.495 5.565 ;
      RECT -1.495 9.015 1.495 9.345 ;
      RECT -1.495 12.795 1.495 13.125 ;
      RECT -1.495 16.575 1.495 16.905 ;
      RECT -1.495 20.355 1.495 20.685 ;
      RECT 6.055 -1.510 6.225 1.200 ;
      RECT 6.055 2.270 6.225 4.980 ;
      RECT 6.055 6.050 6.225 8.760 ;
      RECT 6.055 9.830 6.225 12.540 ;
      RECT 6.055 13.610 6.225 16.320 ;
      RECT 6.055 17.390 6.225 20.100 ;
      RECT 6.605 -1.510 6.775 1.200 ;
      RECT 6.605 2.270 6.775 4.980 ;
      RECT 6.605 6.050 6.775 8.760 ;
      RECT 6.605 9.830 6.775 12.540 ;
      RECT 6.605 13.610 6.775 16.320 ;
      RECT 6.605 17.390 6.775 20.100 ;
      RECT 11.335 1.455 14.325 1.785 ;
      RECT 11.335 5.235 14.325 5.565 ;
      RECT 11.335 9.015 14.325 9.345 ;
      RECT 11.335 12.795 14.325 13.125 ;
      RECT 11.335 16.575 14.325 16.905 ;
      RECT 11.335 20.355 14.325 20.685 ;
      RECT 18.885 -1.510 19.055 1.200 ;
      RECT 18.885 2.270 19.055 4.980 ;
      RECT 18.885 6.050 19.055 8.760 ;
      RECT 18.885 9.830 19.055 12.540 ;
      RECT 18.885 13.610 19.055 16.320 ;
      RECT 18.885 17.390 19.055 20.100 ;
      RECT 19.435 -1.510 19.605 1.200 ;
      RECT 19.435 2.270 19.605 4.980 ;
      RECT 19.435 6.050 19.605 8.760 ;
      RECT 19.435 9.830 19.605 12.540 ;
      RECT 19.435 13.610 19.605 16.320 ;
      RECT 19.435 17.390 19.605 20.100 ;
      RECT 24.165 1.455 27.155 1.785 ;
      RECT 24.165 5.235 27.155 5.565 ;
      RECT 24.165 9.015 27.155 9.345 ;
      RECT 24.165 12.795 27.155 13.125 ;
      RECT 24.165 16.575 27.155 16.905 ;
      RECT 24.165 20.355 27.155 20.685 ;
      RECT 31.715 -1.510 31.885 1.200 ;
      RECT 31.715 2.270 31.885 4.980 ;
      RECT 31.715 6.050 31.885 8.760 ;
      RECT 31.715 9.830 31.885 12.540 ;
      RECT 31.715 13.610 31.885 16.320 ;
      RECT 31.715 17.390 31.885 20.100 ;
      RECT 32.265 -1.510 32.435 1.200 ;
      RECT 32.265 2.270 32.435 4.980 ;
      RECT 32.265 6.050 32.435 8.760 ;
      RECT 32.265 9.830 32.435 12.540 ;
      RECT 32.265 13.610 32.435 16.320 ;
      RECT 32.265 17.390 32.435 20.100 ;
      RECT 36.995 1.455 39.985 1.785 ;
      RECT 36.995 5.235 39.985 5.565 ;
      RECT 36.995 9.015 39.985 9.345 ;
      RECT 36.995 12.795 39.985 13.125 ;
      RECT 36.995 16.575 39.985 16.905 ;
      RECT 36.995 20.355 39.985 20.685 ;
      RECT 44.545 -1.510 44.715 1.200 ;
      RECT 44.545 2.270 44.715 4.980 ;
      RECT 44.545 6.050 44.715 8.760 ;
      RECT 44.545 9.830 44.715 12.540 ;
      RECT 44.545 13.610 44.715 16.320 ;
      RECT 44.545 17.390 44.715 20.100 ;
      RECT 45.095 -1.510 45.265 1.200 ;
      RECT 45.095 2.270 45.265 4.980 ;
      RECT 45.095 6.050 45.265 8.760 ;
      RECT 45.095 9.830 45.265 12.540 ;
      RECT 45.095 13.610 45.265 16.320 ;
      RECT 45.095 17.390 45.265 20.100 ;
      RECT 49.825 1.455 52.815 1.785 ;
      RECT 49.825 5.235 52.815 5.565 ;
      RECT 49.825 9.015 52.815 9.345 ;
      RECT 49.825 12.795 52.815 13.125 ;
      RECT 49.825 16.575 52.815 16.905 ;
      RECT 49.825 20.355 52.815 20.685 ;
      RECT 57.375 -1.510 57.545 1.200 ;
      RECT 57.375 2.270 57.545 4.980 ;
      RECT 57.375 6.050 57.545 8.760 ;
      RECT 57.375 9.830 57.545 12.540 ;
      RECT 57.375 13.610 57.545 16.320 ;
      RECT 57.375 17.390 57.545 20.100 ;
      RECT 57.925 -1.510 58.095 1.200 ;
      RECT 57.925 2.270 58.095 4.980 ;
      RECT 57.925 6.050 58.095 8.760 ;
      RECT 57.925 9.830 58.095 12.540 ;
      RECT 57.925 13.610 58.095 16.320 ;
      RECT 57.925 17.390 58.095 20.100 ;
      RECT 62.655 1.455 65.645 1.785 ;
      RECT 62.655 5.235 65.645 5.565 ;
      RECT 62.655 9.015 65.645 9.345 ;
      RECT 62.655 12.795 65.645 13.125 ;
      RECT 62.655 16.575 65.645 16.905 ;
      RECT 62.655 20.355 65.645 20.685 ;
      RECT 70.205 -1.510 70.375 1.200 ;
      RECT 70.205 2.270 70.375 4.980 ;
      RECT 70.205 6.050 70.375 8.760 ;
      RECT 70.205 9.830 70.375 12.540 ;
      RECT 70.205 13.610 70.375 16.320 ;
      RECT 70.205 17.390 70.375 20.100 ;
      RECT 70.755 -1.510 70.925 1.200 ;
      RECT 70.755 2.270 70.925 4.980 ;
      RECT 70.755 6.050 70.925 8.760 ;
      RECT 70.755 9.830 70.925 12.540 ;
      RECT 70.755 13.610 70.925 16.320 ;
      RECT 70.755 17.390 70.925 20.100 ;
      RECT 75.485 1.455 78.475 1.785 ;
      RECT 75.485 5.235 78.475 5.565 ;
      RECT 75.485 9.015 78.475 9.345 ;
      RECT 75.485 12.795 78.475 13.125 ;
      RECT 75.485 16.575 78.475 16.905 ;
      RECT 75.485 20.355 78.475 20.685 ;
      RECT 83.035 -1.510 83.205 1.200 ;
      RECT 83.035 2.270 83.205 4.980 ;
      RECT 83.035 6.050 83.205 8.760 ;
      RECT 83.035 9.830 83.205 12.540 ;
      RECT 83.035 13.610 83.205 16.320 ;
      RECT 83.035 17.390 83.205 20.100 ;
      RECT 83.585 -1.510 83.755 1.200 ;
      RECT 83.585 2.270 83.755 4.980 ;
      RECT 83.585 6.050 83.755 8.760 ;
      RECT 83.585 9.830 83.755 12.540 ;
      RECT 83.585 13.610 83.755 16.320 ;
      RECT 83.585 17.390 83.755 20.100 ;
      RECT 88.315 1.455 91.305 1.785 ;
      RECT 88.315 5.235 91.305 5.565 ;
      RECT 88.315 9.015 91.305 9.345 ;
      RECT 88.315 12.795 91.305 13.125 ;
      RECT 88.315 16.575 91.305 16.905 ;
      RECT 88.315 20.355 91.305 20.685 ;
      RECT 95.865 -1.510 96.035 1.200 ;
      RECT 95.865 2.270 96.035 4.980 ;
      RECT 95.865 6.050 96.035 8.760 ;
      RECT 95.865 9.830 96.035 12.540 ;
      RECT 95.865 13.610 96.035 16.320 ;
      RECT 95.865 17.390 96.035 20.100 ;
      RECT 96.415 -1.510 96.585 1.200 ;
      RECT 96.415 2.270 96.585 4.980 ;
      RECT 96.415 6.050 96.585 8.760 ;
      RECT 96.415 9.830 96.585 12.540 ;
      RECT 96.415 13.610 96.585 16.320 ;
      RECT 96.415 17.390 96.585 20.100 ;
      RECT 101.145 1.455 104.135 1.785 ;
      RECT 101.145 5.235 104.135 5.565 ;
      RECT 101.145 9.015 104.135 9.345 ;
      RECT 101.145 12.795 104.135 13.125 ;
      RECT 101.145 16.575 104.135 16.905 ;
      RECT 101.145 20.355 104.135 20.685 ;
      RECT 108.695 -1.510 108.865 1.200 ;
      RECT 108.695 2.270 108.865 4.980 ;
      RECT 108.695 6.050 108.865 8.760 ;
      RECT 108.695 9.830 108.865 12.540 ;
      RECT 108.695 13.610 108.865 16.320 ;
      RECT 108.695 17.390 108.865 20.100 ;
      RECT 109.245 -1.510 109.415 1.200 ;
      RECT 109.245 2.270 109.415 4.980 ;
      RECT 109.245 6.050 109.415 8.760 ;
      RECT 109.245 9.830 109.415 12.540 ;
      RECT 109.245 13.610 109.415 16.320 ;
      RECT 109.245 17.390 109.415 20.100 ;
      RECT 113.975 1.455 116.965 1.785 ;
      RECT 113.975 5.235 116.965 5.565 ;
      RECT 113.975 9.015 116.965 9.345 ;
      RECT 113.975 12.795 116.965 13.125 ;
      RECT 113.975 16.575 116.965 16.905 ;
      RECT 113.975 20.355 116.965 20.685 ;
      RECT 121.525 -1.510 121.695 1.200 ;
      RECT 121.525 2.270 121.695 4.980 ;
      RECT 121.525 6.050 121.695 8.760 ;
      RECT 121.525 9.830 121.695 12.540 ;
      RECT 121.525 13.610 121.695 16.320 ;
      RECT 121.525 17.390 121.695 20.100 ;
      RECT 122.075 -1.510 122.245 1.200 ;
      RECT 122.075 2.270 122.245 4.980 ;
      RECT 122.075 6.050 122.245 8.760 ;
      RECT 122.075 9.830 122.245 12.540 ;
      RECT 122.075 13.610 122.245 16.320 ;
      RECT 122.075 17.390 122.245 20.100 ;
      RECT 126.805 1.455 129.795 1.785 ;
      RECT 126.805 5.235 129.795 5.565 ;
      RECT 126.805 9.015 129.795 9.345 ;
      RECT 126.805 12.795 129.795 13.125 ;
      RECT 126.805 16.575 129.795 16.905 ;
      RECT 126.805 20.355 129.795 20.685 ;
      RECT 134.355 -1.510 134.525 1.200 ;
      RECT 134.355 2.270 134.525 4.980 ;
      RECT 134.355 6.050 134.525 8.760 ;
      RECT 134.355 9.830 134.525 12.540 ;
      RECT 134.355 13.610 134.525 16.320 ;
      RECT 134.355 17.390 134.525 20.100 ;
      RECT 134.905 -1.510 135.075 1.200 ;
      RECT 134.905 2.270 135.075 4.980 ;
      RECT 134.905 6.050 135.075 8.760 ;
      RECT 134.905 9.830 135.075 12.540 ;
      RECT 134.905 13.610 135.075 16.320 ;
      RECT 134.905 17.390 135.075 20.100 ;
      RECT 139.635 1.455 142.625 1.785 ;
      RECT 139.635 5.235 142.625 5.565 ;
      RECT 139.635 9.015 142.625 9.345 ;
      RECT 139.635 12.795 142.625 13.125 ;
      RECT 139.635 16.575 142.625 16.905 ;
      RECT 139.635 20.355 142.625 20.685 ;
      RECT 147.185 -1.510 147.355 1.200 ;
      RECT 147.185 2.270 147.355 4.980 ;
      RECT 147.185 6.050 147.355 8.760 ;
      RECT 147.185 9.830 147.355 12.540 ;
      RECT 147.185 13.610 147.355 16.320 ;
      RECT 147.185 17.390 147.355 20.100 ;
      RECT 147.735 -1.510 147.905 1.200 ;
      RECT 147.735 2.270 147.905 4.980 ;
      RECT 147.735 6.050 147.905 8.760 ;
      RECT 147.735 9.830 147.905 12.540 ;
      RECT 147.735 13.610 147.905 16.320 ;
      RECT 147.735 17.390 147.905 20.100 ;
      RECT 152.465 1.455 155.455 1.785 ;
      RECT 152.465 5.235 155.455 5.565 ;
      RECT 152.465 9.015 155.455 9.345 ;
      RECT 152.465 12.795 155.455 13.125 ;
      RECT 152.465 16.575 155.455 16.905 ;
      RECT 152.465 20.355 155.455 20.685 ;
      RECT 160.015 -1.510 160.185 1.200 ;
      RECT 160.015 2.270 160.185 4.980 ;
      RECT 160.015 6.050 160.185 8.760 ;
      RECT 160.015 9.830 160.185 12.540 ;
      RECT 160.015 13.610 160.185 16.320 ;
      RECT 160.015 17.390 160.185 20.100 ;
      RECT 160.565 -1.510 160.735 1.200 ;
      RECT 160.565 2.270 160.735 4.980 ;
      RECT 160.565 6.050 160.735 8.760 ;
      RECT 160.565 9.830 160.735 12.540 ;
      RECT 160.565 13.610 160.735 16.320 ;
      RECT 160.565 17.390 160.735 20.100 ;
      RECT 165.295 1.455 168.285 1.785 ;
      RECT 165.295 5.235 168.285 5.565 ;
      RECT 165.295 9.015 168.285 9.345 ;
      RECT 165.295 12.795 168.285 13.125 ;
      RECT 165.295 16.575 168.285 16.905 ;
      RECT 165.295 20.355 168.285 20.685 ;
      RECT 172.845 -1.510 173.015 1.200 ;
      RECT 172.845 2.270 173.015 4.980 ;
      RECT 172.845 6.050 173.015 8.760 ;
      RECT 172.845 9.830 173.015 12.540 ;
      RECT 172.845 13.610 173.015 16.320 ;
      RECT 172.845 17.390 173.015 20.100 ;
      RECT 173.330 -2.015 173.830 21.415 ;
    LAYER met1 ;
      RECT -7.040 -2.515 173.330 -2.015 ;
      RECT -7.040 -2.015 -6.540 21.415 ;
      RECT -6.540 20.915 82.395 21.415 ;
      RECT -6.345 -1.655 -6.025 1.345 ;
      RECT -6.345 2.125 -6.025 5.125 ;
      RECT -6.345 5.905 -6.025 8.905 ;
      RECT -6.345 9.685 -6.025 12.685 ;
      RECT -6.345 13.465 -6.025 16.465 ;
      RECT -6.345 17.245 -6.025 20.245 ;
      RECT -1.495 -1.655 1.495 1.765 ;
      RECT -1.495 2.125 1.495 5.545 ;
      RECT -1.495 5.905 1.495 9.325 ;
      RECT -1.495 9.685 1.495 13.105 ;
      RECT -1.495 13.465 1.495 16.885 ;
      RECT -1.495 17.245 1.495 20.665 ;
      RECT 6.025 -1.655 6.345 1.345 ;
      RECT 6.025 2.125 6.345 5.125 ;
      RECT 6.025 5.905 6.345 8.905 ;
      RECT 6.025 9.685 6.345 12.685 ;
      RECT 6.025 13.465 6.345 16.465 ;
      RECT 6.025 17.245 6.345 20.245 ;
      RECT 6.485 -1.655 6.805 1.345 ;
      RECT 6.485 2.125 6.805 5.125 ;
      RECT 6.485 5.905 6.805 8.905 ;
      RECT 6.485 9.685 6.805 12.685 ;
      RECT 6.485 13.465 6.805 16.465 ;
      RECT 6.485 17.245 6.805 20.245 ;
      RECT 11.335 -1.655 14.325 1.765 ;
      RECT 11.335 2.125 14.325 5.545 ;
      RECT 11.335 5.905 14.325 9.325 ;
      RECT 11.335 9.685 14.325 13.105 ;
      RECT 11.335 13.465 14.325 16.885 ;
      RECT 11.335 17.245 14.325 20.665 ;
      RECT 18.855 -1.655 19.175 1.345 ;
      RECT 18.855 2.125 19.175 5.125 ;
      RECT 18.855 5.905 19.175 8.905 ;
      RECT 18.855 9.685 19.175 12.685 ;
      RECT 18.855 13.465 19.175 16.465 ;
      RECT 18.855 17.245 19.175 20.245 ;
      RECT 19.315 -1.655 19.635 1.345 ;
      RECT 19.315 2.125 19.635 5.125 ;
      RECT 19.315 5.905 19.635 8.905 ;
      RECT 19.315 9.685 19.635 12.685 ;
      RECT 19.315 13.465 19.635 16.465 ;
      RECT 19.315 17.245 19.635 20.245 ;
      RECT 24.165 -1.655 27.155 1.765 ;
      RECT 24.165 2.125 27.155 5.545 ;
      RECT 24.165 5.905 27.155 9.325 ;
      RECT 24.165 9.685 27.155 13.105 ;
      RECT 24.165 13.465 27.155 16.885 ;
      RECT 24.165 17.245 27.155 20.665 ;
      RECT 31.685 -1.655 32.005 1.345 ;
      RECT 31.685 2.125 32.005 5.125 ;
      RECT 31.685 5.905 32.005 8.905 ;
      RECT 31.685 9.685 32.005 12.685 ;
      RECT 31.685 13.465 32.005 16.465 ;
      RECT 31.685 17.245 32.005 20.245 ;
      RECT 32.145 -1.655 32.465 1.345 ;
      RECT 32.145 2.125 32.465 5.125 ;
      RECT 32.145 5.905 32.465 8.905 ;
      RECT 32.145 9.685 32.465 12.685 ;
      RECT 32.145 13.465 32.465 16.465 ;
      RECT 32.145 17.245 32.465 20.245 ;
      RECT 36.995 -1.655 39.985 1.765 ;
      RECT 36.995 2.125 39.985 5.545 ;
      RECT 36.995 5.905 39.985 9.325 ;
      RECT 36.995 9.685 39.985 13.105 ;
      RECT 36.995 13.465 39.985 16.885 ;
      RECT 36.995 17.245 39.985 20.665 ;
      RECT 44.515 -1.655 44.835 1.345 ;
      RECT 44.515 2.125 44.835 5.125 ;
      RECT 44.515 5.905 44.835 8.905 ;
      RECT 44.515 9.685 44.835 12.685 ;
      RECT 44.515 13.465 44.835 16.465 ;
      RECT 44.515 17.245 44.835 20.245 ;
      RECT 44.975 -1.655 45.295 1.345 ;
      RECT 44.975 2.125 45.295 5.125 ;
      RECT 44.975 5.905 45.295 8.905 ;
      RECT 44.975 9.685 45.295 12.685 ;
      RECT 44.975 13.465 45.295 16.465 ;
      RECT 44.975 17.245 45.295 20.245 ;
      RECT 49.825 -1.655 52.815 1.765 ;
      RECT 49.825 2.125 52.815 5.545 ;
      RECT 49.825 5.905 52.815 9.325 ;
      RECT 49.825 9.685 52.815 13.105 ;
      RECT 49.825 13.465 52.815 16.885 ;
      RECT 49.825 17.245 52.815 20.665 ;
      RECT 57.345 -1.655 57.665 1.345 ;
      RECT 57.345 2.125 57.665 5.125 ;
      RECT 57.345 5.905 57.665 8.905 ;
      RECT 57.345 9.685 57.665 12.685 ;
      RECT 57.345 13.465 57.665 16.465 ;
      RECT 57.345 17.245 57.665 20.245 ;
      RECT 57.805 -1.655 58.125 1.345 ;
      RECT 57.805 2.125 58.125 5.125 ;
      RECT 57.805 5.905 58.125 8.905 ;
      RECT 57.805 9.685 58.125 12.685 ;
      RECT 57.805 13.465 58.125 16.465 ;
      RECT 57.805 17.245 58.125 20.245 ;
      RECT 62.655 -1.655 65.645 1.765 ;
      RECT 62.655 2.125 65.645 5.545 ;
      RECT 62.655 5.905 65.645 9.325 ;
      RECT 62.655 9.685 65.645 13.105 ;
      RECT 62.655 13.465 65.645 16.885 ;
      RECT 62.655 17.245 65.645 20.665 ;
      RECT 70.175 -1.655 70.495 1.345 ;
      RECT 70.175 2.125 70.495 5.125 ;
      RECT 70.175 5.905 70.495 8.905 ;
      RECT 70.175 9.685 70.495 12.685 ;
      RECT 70.175 13.465 70.495 16.465 ;
      RECT 70.175 17.245 70.495 20.245 ;
      RECT 70.635 -1.655 70.955 1.345 ;
      RECT 70.635 2.125 70.955 5.125 ;
      RECT 70.635 5.905 70.955 8.905 ;
      RECT 70.635 9.685 70.955 12.685 ;
      RECT 70.635 13.465 70.955 16.465 ;
      RECT 70.635 17.245 70.955 20.245 ;
      RECT 75.485 -1.655 78.475 1.765 ;
      RECT 75.485 2.125 78.475 5.545 ;
      RECT 75.485 5.905 78.475 9.325 ;
      RECT 75.485 9.685 78.475 13.105 ;
      RECT 75.485 13.465 78.475 16.885 ;
      RECT 75.485 17.245 78.475 20.665 ;
      RECT 83.005 -1.655 83.325 1.345 ;
      RECT 83.005 2.125 83.325 5.125 ;
      RECT 83.005 5.905 83.325 8.905 ;
      RECT 83.005 9.685 83.325 12.685 ;
      RECT 83.005 13.465 83.325 16.465 ;
      RECT 83.005 17.245 83.325 20.245 ;
      RECT 83.465 -1.655 83.785 1.345 ;
      RECT 83.465 2.125 83.785 5.125 ;
      RECT 83.465 5.905 83.785 8.905 ;
      RECT 83.465 9.685 83.785 12.685 ;
      RECT 83.465 13.465 83.785 16.465 ;
      RECT 83.465 17.245 83.785 20.245 ;
      RECT 84.395 20.915 173.330 21.415 ;
      RECT 88.315 -1.655 91.305 1.765 ;
      RECT 88.315 2.125 91.305 5.545 ;
      RECT 88.315 5.905 91.305 9.325 ;
      RECT 88.315 9.685 91.305 13.105 ;
      RECT 88.315 13.465 91.305 16.885 ;
      RECT 88.315 17.245 91.305 20.665 ;
      RECT 95.835 -1.655 96.155 1.345 ;
      RECT 95.835 2.125 96.155 5.125 ;
      RECT 95.835 5.905 96.155 8.905 ;
      RECT 95.835 9.685 96.155 12.685 ;
      RECT 95.835 13.465 96.155 16.465 ;
      RECT 95.835 17.245 96.155 20.245 ;
      RECT 96.295 -1.655 96.615 1.345 ;
      RECT 96.295 2.125 96.615 5.125 ;
      RECT 96.295 5.905 96.615 8.905 ;
      RECT 96.295 9.685 96.615 12.685 ;
      RECT 96.295 13.465 96.615 16.465 ;
      RECT 96.295 17.245 96.615 20.245 ;
      RECT 101.145 -1.655 104.135 1.765 ;
      RECT 101.145 2.125 104.135 5.545 ;
      RECT 101.145 5.905 104.135 9.325 ;
      RECT 101.145 9.685 104.135 13.105 ;
      RECT 101.145 13.465 104.135 16.885 ;
      RECT 101.145 17.245 104.135 20.665 ;
      RECT 108.665 -1.655 108.985 1.345 ;
      RECT 108.665 2.125 108.985 5.125 ;
      RECT 108.665 5.905 108.985 8.905 ;
      RECT 108.665 9.685 108.985 12.685 ;
      RECT 108.665 13.465 108.985 16.465 ;
      RECT 108.665 17.245 108.985 20.245 ;
      RECT 109.125 -1.655 109.445 1.345 ;
      RECT 109.125 2.125 109.445 5.125 ;
      RECT 109.125 5.905 109.445 8.905 ;
      RECT 109.125 9.685 109.445 12.685 ;
      RECT 109.125 13.465 109.445 16.465 ;
      RECT 109.125 17.245 109.445 20.245 ;
      RECT 113.975 -1.655 116.965 1.765 ;
      RECT 113.975 2.125 116.965 5.545 ;
      RECT 113.975 5.905 116.965 9.325 ;
      RECT 113.975 9.685 116.965 13.105 ;
      RECT 113.975 13.465 116.965 16.885 ;
      RECT 113.975 17.245 116.965 20.665 ;
      RECT 121.495 -1.655 121.815 1.345 ;
      RECT 121.495 2.125 121.815 5.125 ;
      RECT 121.495 5.905 121.815 8.905 ;
      RECT 121.495 9.685 121.815 12.685 ;
      RECT 121.495 13.465 121.815 16.465 ;
      RECT 121.495 17.245 121.815 20.245 ;
      RECT 121.955 -1.655 122.275 1.345 ;
      RECT 121.955 2.125 122.275 5.125 ;
      RECT 121.955 5.905 122.275 8.905 ;
      RECT 121.955 9.685 122.275 12.685 ;
      RECT 121.955 13.465 122.275 16.465 ;
      RECT 121.955 17.245 122.275 20.245 ;
      RECT 126.805 -1.655 129.795 1.765 ;
      RECT 126.805 2.125 129.795 5.545 ;
      RECT 126.805 5.905 129.795 9.325 ;
      RECT 126.805 9.685 129.795 13.105 ;
      RECT 126.805 13.465 129.795 16.885 ;
      RECT 126.805 17.245 129.795 20.665 ;
      RECT 134.325 -1.655 134.645 1.345 ;
      RECT 134.325 2.125 134.645 5.125 ;
      RECT 134.325 5.905 134.645 8.905 ;
      RECT 134.325 9.685 134.645 12.685 ;
      RECT 134.325 13.465 134.645 16.465 ;
      RECT 134.325 17.245 134.645 20.245 ;
      RECT 134.785 -1.655 135.105 1.345 ;
      RECT 134.785 2.125 135.105 5.125 ;
      RECT 134.785 5.905 135.105 8.905 ;
      RECT 134.785 9.685 135.105 12.685 ;
      RECT 134.785 13.465 135.105 16.465 ;
      RECT 134.785 17.245 135.105 20.245 ;
      RECT 139.635 -1.655 142.625 1.765 ;
      RECT 139.635 2.125 142.625 5.545 ;
      RECT 139.635 5.905 142.625 9.325 ;
      RECT 139.635 9.685 142.625 13.105 ;
      RECT 139.635 13.465 142.625 16.885 ;
      RECT 139.635 17.245 142.625 20.665 ;
      RECT 147.155 -1.655 147.475 1.345 ;
      RECT 147.155 2.125 147.475 5.125 ;
      RECT 147.155 5.905 147.475 8.905 ;
      RECT 147.155 9.685 147.475 12.685 ;
      RECT 147.155 13.465 147.475 16.465 ;
      RECT 147.155 17.245 147.475 20.245 ;
      RECT 147.615 -1.655 147.935 1.345 ;
      RECT 147.615 2.125 147.935 5.125 ;
      RECT 147.615 5.905 147.935 8.905 ;
      RECT 147.615 9.685 147.935 12.685 ;
      RECT 147.615 13.465 147.935 16.465 ;
      RECT 147.615 17.245 147.935 20.245 ;
      RECT 152.465 -1.655 155.455 1.765 ;
      RECT 152.465 2.125 155.455 5.545 ;
      RECT 152.465 5.905 155.455 9.325 ;
      RECT 152.465 9.685 155.455 13.105 ;
      RECT 152.465 13.465 155.455 16.885 ;
      RECT 152.465 17.245 155.455 20.665 ;
      RECT 159.985 -1.655 160.305 1.345 ;
      RECT 159.985 2.125 160.305 5.125 ;
      RECT 159.985 5.905 160.305 8.905 ;
      RECT 159.985 9.685 160.305 12.685 ;
      RECT 159.985 13.465 160.305 16.465 ;
      RECT 159.985 17.245 160.305 20.245 ;
      RECT 160.445 -1.655 160.765 1.345 ;
      RECT 160.445 2.125 160.765 5.125 ;
      RECT 160.445 5.905 160.765 8.905 ;
      RECT 160.445 9.685 160.765 12.685 ;
      RECT 160.445 13.465 160.765 16.465 ;
      RECT 160.445 17.245 160.765 20.245 ;
      RECT 165.295 -1.655 168.285 1.765 ;
      RECT 165.295 2.125 168.285 5.545 ;
      RECT 165.295 5.905 168.285 9.325 ;
      RECT 165.295 9.685 168.285 13.105 ;
      RECT 165.295 13.465 168.285 16.885 ;
      RECT 165.295 17.245 168.285 20.665 ;
      RECT 172.815 -1.655 173.135 1.345 ;
      RECT 172.815 2.125 173.135 5.125 ;
      RECT 172.815 5.905 173.135 8.905 ;
      RECT 172.815 9.685 173.135 12.685 ;
      RECT 172.815 13.465 173.135 16.465 ;
      RECT 172.815 17.245 173.135 20.245 ;
      RECT 173.330 -2.515 173.830 21.415 ;
    LAYER met2 ;
      RECT -10.940 2.175 -10.825 2.435 ;
      RECT -10.940 5.955 -10.825 6.215 ;
      RECT -10.940 9.735 -10.825 9.995 ;
      RECT -10.940 13.515 -10.825 13.775 ;
      RECT -10.825 2.165 -10.455 2.445 ;
      RECT -10.825 5.945 -10.455 6.225 ;
      RECT -10.825 9.725 -10.455 10.005 ;
      RECT -10.825 13.505 -10.455 13.785 ;
      RECT -10.455 2.175 160.305 2.435 ;
      RECT -10.455 5.955 160.305 6.215 ;
      RECT -10.455 9.735 160.305 9.995 ;
      RECT -10.455 13.515 160.305 13.775 ;
      RECT -9.640 2.615 -9.525 2.875 ;
      RECT -9.640 6.395 -9.525 6.655 ;
      RECT -9.640 10.175 -9.525 10.435 ;
      RECT -9.640 13.955 -9.525 14.215 ;
      RECT -9.525 2.605 -9.155 2.885 ;
      RECT -9.525 6.385 -9.155 6.665 ;
      RECT -9.525 10.165 -9.155 10.445 ;
      RECT -9.525 13.945 -9.155 14.225 ;
      RECT -9.155 2.615 142.625 2.875 ;
      RECT -9.155 6.395 147.475 6.655 ;
      RECT -9.155 10.175 142.625 10.435 ;
      RECT -9.155 13.955 147.475 14.215 ;
      RECT -8.340 3.055 -8.225 3.315 ;
      RECT -8.340 6.835 -8.225 7.095 ;
      RECT -8.340 10.615 -8.225 10.875 ;
      RECT -8.340 14.395 -8.225 14.655 ;
      RECT -8.225 3.045 -7.855 3.325 ;
      RECT -8.225 6.825 -7.855 7.105 ;
      RECT -8.225 10.605 -7.855 10.885 ;
      RECT -8.225 14.385 -7.855 14.665 ;
      RECT -7.855 3.055 155.455 3.315 ;
      RECT -7.855 6.835 155.455 7.095 ;
      RECT -7.855 10.615 155.455 10.875 ;
      RECT -7.855 14.395 155.455 14.655 ;
      RECT -7.040 -1.605 173.135 -1.345 ;
      RECT -7.040 3.495 173.135 3.755 ;
      RECT -7.040 7.275 173.135 7.535 ;
      RECT -7.040 11.055 173.135 11.315 ;
      RECT -7.040 14.835 173.135 15.095 ;
      RECT -7.040 17.295 173.135 17.555 ;
    LAYER met3 ;
      RECT -10.940 2.140 -10.340 13.210 ;
      RECT -9.640 2.580 -9.040 13.650 ;
      RECT -8.340 3.020 -7.740 14.090 ;
  END
END ota_nload

END LIBRARY
