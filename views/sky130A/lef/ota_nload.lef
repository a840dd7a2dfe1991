VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ota_nload
  CLASS BLOCK ;
  FOREIGN ota_nload ;
  ORIGIN 8.940 2.140 ;
  SIZE 75.915 BY 18.180 ;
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
        RECT 29.905 15.415 31.905 15.915 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -5.040 -2.015 66.850 -1.515 ;
      RECT -5.040 -1.515 -4.540 15.415 ;
      RECT -5.040 15.415 66.350 15.915 ;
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
      RECT 66.350 -1.515 66.850 15.915 ;
    LAYER met1 ;
      RECT -5.040 -2.015 66.350 -1.515 ;
      RECT -5.040 -1.515 -4.540 15.915 ;
      RECT -4.540 15.415 29.905 15.915 ;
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
      RECT 31.905 15.415 66.350 15.915 ;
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
      RECT 66.350 -2.015 66.850 15.915 ;
    LAYER met2 ;
      RECT -8.940 1.655 -8.825 1.915 ;
      RECT -8.940 4.435 -8.825 4.695 ;
      RECT -8.940 7.215 -8.825 7.475 ;
      RECT -8.940 9.995 -8.825 10.255 ;
      RECT -8.825 1.645 -8.455 1.925 ;
      RECT -8.825 4.425 -8.455 4.705 ;
      RECT -8.825 7.205 -8.455 7.485 ;
      RECT -8.825 9.985 -8.455 10.265 ;
      RECT -8.455 1.655 57.325 1.915 ;
      RECT -8.455 4.435 57.325 4.695 ;
      RECT -8.455 7.215 57.325 7.475 ;
      RECT -8.455 9.995 57.325 10.255 ;
      RECT -7.640 2.075 -7.525 2.335 ;
      RECT -7.640 4.855 -7.525 5.115 ;
      RECT -7.640 7.635 -7.525 7.895 ;
      RECT -7.640 10.415 -7.525 10.675 ;
      RECT -7.525 2.065 -7.155 2.345 ;
      RECT -7.525 4.845 -7.155 5.125 ;
      RECT -7.525 7.625 -7.155 7.905 ;
      RECT -7.525 10.405 -7.155 10.685 ;
      RECT -7.155 2.075 45.645 2.335 ;
      RECT -7.155 4.855 48.495 5.115 ;
      RECT -7.155 7.635 45.645 7.895 ;
      RECT -7.155 10.415 48.495 10.675 ;
      RECT -6.340 2.495 -6.225 2.755 ;
      RECT -6.340 5.275 -6.225 5.535 ;
      RECT -6.340 8.055 -6.225 8.315 ;
      RECT -6.340 10.835 -6.225 11.095 ;
      RECT -6.225 2.485 -5.855 2.765 ;
      RECT -6.225 5.265 -5.855 5.545 ;
      RECT -6.225 8.045 -5.855 8.325 ;
      RECT -6.225 10.825 -5.855 11.105 ;
      RECT -5.855 2.495 54.475 2.755 ;
      RECT -5.855 5.275 54.475 5.535 ;
      RECT -5.855 8.055 54.475 8.315 ;
      RECT -5.855 10.835 54.475 11.095 ;
      RECT -5.040 -1.125 66.155 -0.865 ;
      RECT -5.040 2.915 66.155 3.175 ;
      RECT -5.040 5.695 66.155 5.955 ;
      RECT -5.040 8.475 66.155 8.735 ;
      RECT -5.040 11.255 66.155 11.515 ;
      RECT -5.040 12.775 66.155 13.035 ;
    LAYER met3 ;
      RECT -8.940 1.620 -8.340 9.690 ;
      RECT -7.640 2.040 -7.040 10.110 ;
      RECT -6.340 2.460 -5.740 10.530 ;
  END
END ota_nload

END LIBRARY
