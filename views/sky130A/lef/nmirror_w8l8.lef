VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nmirror_w8l8
  CLASS BLOCK ;
  FOREIGN nmirror_w8l8 ;
  ORIGIN 8.940 5.140 ;
  SIZE 58.255 BY 37.370 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -6.340 14.780 -5.740 15.380 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -7.640 14.360 -7.040 14.960 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -8.940 13.940 -8.340 14.540 ;
    END
  END G
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 21.075 31.605 23.075 32.105 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -5.040 -5.015 49.190 -4.515 ;
      RECT -5.040 -4.515 -4.540 13.295 ;
      RECT -5.040 13.295 48.690 13.795 ;
      RECT -5.040 13.795 -4.540 31.605 ;
      RECT -5.040 31.605 48.690 32.105 ;
      RECT -4.225 -4.060 -4.055 3.750 ;
      RECT -4.225 4.720 -4.055 12.530 ;
      RECT -4.225 14.250 -4.055 22.060 ;
      RECT -4.225 23.030 -4.055 30.840 ;
      RECT -1.495 3.955 1.495 4.285 ;
      RECT -1.495 12.735 1.495 13.065 ;
      RECT -1.495 22.265 1.495 22.595 ;
      RECT -1.495 31.045 1.495 31.375 ;
      RECT 4.055 -4.060 4.225 3.750 ;
      RECT 4.055 4.720 4.225 12.530 ;
      RECT 4.055 14.250 4.225 22.060 ;
      RECT 4.055 23.030 4.225 30.840 ;
      RECT 4.605 -4.060 4.775 3.750 ;
      RECT 4.605 4.720 4.775 12.530 ;
      RECT 4.605 14.250 4.775 22.060 ;
      RECT 4.605 23.030 4.775 30.840 ;
      RECT 7.335 3.955 10.325 4.285 ;
      RECT 7.335 12.735 10.325 13.065 ;
      RECT 7.335 22.265 10.325 22.595 ;
      RECT 7.335 31.045 10.325 31.375 ;
      RECT 12.885 -4.060 13.055 3.750 ;
      RECT 12.885 4.720 13.055 12.530 ;
      RECT 12.885 14.250 13.055 22.060 ;
      RECT 12.885 23.030 13.055 30.840 ;
      RECT 13.435 -4.060 13.605 3.750 ;
      RECT 13.435 4.720 13.605 12.530 ;
      RECT 13.435 14.250 13.605 22.060 ;
      RECT 13.435 23.030 13.605 30.840 ;
      RECT 16.165 3.955 19.155 4.285 ;
      RECT 16.165 12.735 19.155 13.065 ;
      RECT 16.165 22.265 19.155 22.595 ;
      RECT 16.165 31.045 19.155 31.375 ;
      RECT 21.715 -4.060 21.885 3.750 ;
      RECT 21.715 4.720 21.885 12.530 ;
      RECT 21.715 14.250 21.885 22.060 ;
      RECT 21.715 23.030 21.885 30.840 ;
      RECT 22.265 -4.060 22.435 3.750 ;
      RECT 22.265 4.720 22.435 12.530 ;
      RECT 22.265 14.250 22.435 22.060 ;
      RECT 22.265 23.030 22.435 30.840 ;
      RECT 24.995 3.955 27.985 4.285 ;
      RECT 24.995 12.735 27.985 13.065 ;
      RECT 24.995 22.265 27.985 22.595 ;
      RECT 24.995 31.045 27.985 31.375 ;
      RECT 30.545 -4.060 30.715 3.750 ;
      RECT 30.545 4.720 30.715 12.530 ;
      RECT 30.545 14.250 30.715 22.060 ;
      RECT 30.545 23.030 30.715 30.840 ;
      RECT 31.095 -4.060 31.265 3.750 ;
      RECT 31.095 4.720 31.265 12.530 ;
      RECT 31.095 14.250 31.265 22.060 ;
      RECT 31.095 23.030 31.265 30.840 ;
      RECT 33.825 3.955 36.815 4.285 ;
      RECT 33.825 12.735 36.815 13.065 ;
      RECT 33.825 22.265 36.815 22.595 ;
      RECT 33.825 31.045 36.815 31.375 ;
      RECT 39.375 -4.060 39.545 3.750 ;
      RECT 39.375 4.720 39.545 12.530 ;
      RECT 39.375 14.250 39.545 22.060 ;
      RECT 39.375 23.030 39.545 30.840 ;
      RECT 39.925 -4.060 40.095 3.750 ;
      RECT 39.925 4.720 40.095 12.530 ;
      RECT 39.925 14.250 40.095 22.060 ;
      RECT 39.925 23.030 40.095 30.840 ;
      RECT 42.655 3.955 45.645 4.285 ;
      RECT 42.655 12.735 45.645 13.065 ;
      RECT 42.655 22.265 45.645 22.595 ;
      RECT 42.655 31.045 45.645 31.375 ;
      RECT 48.205 -4.060 48.375 3.750 ;
      RECT 48.205 4.720 48.375 12.530 ;
      RECT 48.205 14.250 48.375 22.060 ;
      RECT 48.205 23.030 48.375 30.840 ;
      RECT 48.690 -4.515 49.190 32.105 ;
    LAYER met1 ;
      RECT -5.040 -5.015 49.190 -4.515 ;
      RECT -5.040 -4.515 -4.540 13.295 ;
      RECT -5.040 13.295 48.690 13.795 ;
      RECT -5.040 13.795 -4.540 32.105 ;
      RECT -4.540 31.605 21.075 32.105 ;
      RECT -4.345 -4.155 -4.025 3.845 ;
      RECT -4.345 4.625 -4.025 12.625 ;
      RECT -4.345 14.155 -4.025 22.155 ;
      RECT -4.345 22.935 -4.025 30.935 ;
      RECT -1.495 -4.155 1.495 4.265 ;
      RECT -1.495 4.625 1.495 13.045 ;
      RECT -1.495 14.155 1.495 22.575 ;
      RECT -1.495 22.935 1.495 31.355 ;
      RECT 4.025 -4.155 4.345 3.845 ;
      RECT 4.025 4.625 4.345 12.625 ;
      RECT 4.025 14.155 4.345 22.155 ;
      RECT 4.025 22.935 4.345 30.935 ;
      RECT 4.485 -4.155 4.805 3.845 ;
      RECT 4.485 4.625 4.805 12.625 ;
      RECT 4.485 14.155 4.805 22.155 ;
      RECT 4.485 22.935 4.805 30.935 ;
      RECT 7.335 -4.155 10.325 4.265 ;
      RECT 7.335 4.625 10.325 13.045 ;
      RECT 7.335 14.155 10.325 22.575 ;
      RECT 7.335 22.935 10.325 31.355 ;
      RECT 12.855 -4.155 13.175 3.845 ;
      RECT 12.855 4.625 13.175 12.625 ;
      RECT 12.855 14.155 13.175 22.155 ;
      RECT 12.855 22.935 13.175 30.935 ;
      RECT 13.315 -4.155 13.635 3.845 ;
      RECT 13.315 4.625 13.635 12.625 ;
      RECT 13.315 14.155 13.635 22.155 ;
      RECT 13.315 22.935 13.635 30.935 ;
      RECT 16.165 -4.155 19.155 4.265 ;
      RECT 16.165 4.625 19.155 13.045 ;
      RECT 16.165 14.155 19.155 22.575 ;
      RECT 16.165 22.935 19.155 31.355 ;
      RECT 21.685 -4.155 22.005 3.845 ;
      RECT 21.685 4.625 22.005 12.625 ;
      RECT 21.685 14.155 22.005 22.155 ;
      RECT 21.685 22.935 22.005 30.935 ;
      RECT 22.145 -4.155 22.465 3.845 ;
      RECT 22.145 4.625 22.465 12.625 ;
      RECT 22.145 14.155 22.465 22.155 ;
      RECT 22.145 22.935 22.465 30.935 ;
      RECT 23.075 31.605 49.190 32.105 ;
      RECT 24.995 -4.155 27.985 4.265 ;
      RECT 24.995 4.625 27.985 13.045 ;
      RECT 24.995 14.155 27.985 22.575 ;
      RECT 24.995 22.935 27.985 31.355 ;
      RECT 30.515 -4.155 30.835 3.845 ;
      RECT 30.515 4.625 30.835 12.625 ;
      RECT 30.515 14.155 30.835 22.155 ;
      RECT 30.515 22.935 30.835 30.935 ;
      RECT 30.975 -4.155 31.295 3.845 ;
      RECT 30.975 4.625 31.295 12.625 ;
      RECT 30.975 14.155 31.295 22.155 ;
      RECT 30.975 22.935 31.295 30.935 ;
      RECT 33.825 -4.155 36.815 4.265 ;
      RECT 33.825 4.625 36.815 13.045 ;
      RECT 33.825 14.155 36.815 22.575 ;
      RECT 33.825 22.935 36.815 31.355 ;
      RECT 39.345 -4.155 39.665 3.845 ;
      RECT 39.345 4.625 39.665 12.625 ;
      RECT 39.345 14.155 39.665 22.155 ;
      RECT 39.345 22.935 39.665 30.935 ;
      RECT 39.805 -4.155 40.125 3.845 ;
      RECT 39.805 4.625 40.125 12.625 ;
      RECT 39.805 14.155 40.125 22.155 ;
      RECT 39.805 22.935 40.125 30.935 ;
      RECT 42.655 -4.155 45.645 4.265 ;
      RECT 42.655 4.625 45.645 13.045 ;
      RECT 42.655 14.155 45.645 22.575 ;
      RECT 42.655 22.935 45.645 31.355 ;
      RECT 48.175 -4.155 48.495 3.845 ;
      RECT 48.175 4.625 48.495 12.625 ;
      RECT 48.175 14.155 48.495 22.155 ;
      RECT 48.175 22.935 48.495 30.935 ;
      RECT 48.690 -4.515 49.190 31.605 ;
    LAYER met2 ;
      RECT -8.940 4.715 -8.825 4.975 ;
      RECT -8.940 14.245 -8.825 14.505 ;
      RECT -8.825 4.705 -8.455 4.985 ;
      RECT -8.825 14.235 -8.455 14.515 ;
      RECT -8.455 4.715 36.815 4.975 ;
      RECT -8.455 14.245 36.815 14.505 ;
      RECT -7.640 5.135 -7.525 5.395 ;
      RECT -7.640 14.665 -7.525 14.925 ;
      RECT -7.525 5.125 -7.155 5.405 ;
      RECT -7.525 14.655 -7.155 14.935 ;
      RECT -7.155 5.135 39.665 5.395 ;
      RECT -7.155 14.665 30.835 14.925 ;
      RECT -6.340 5.555 -6.225 5.815 ;
      RECT -6.340 15.085 -6.225 15.345 ;
      RECT -6.225 5.545 -5.855 5.825 ;
      RECT -6.225 15.075 -5.855 15.355 ;
      RECT -5.855 5.555 30.835 5.815 ;
      RECT -5.855 15.085 39.665 15.345 ;
      RECT -5.040 -4.065 48.495 -3.805 ;
      RECT -5.040 5.975 48.495 6.235 ;
      RECT -5.040 15.505 48.495 15.765 ;
      RECT -5.040 23.025 48.495 23.285 ;
    LAYER met3 ;
      RECT -8.940 4.680 -8.340 13.940 ;
      RECT -7.640 5.100 -7.040 14.360 ;
      RECT -6.340 5.520 -5.740 14.780 ;
  END
END nmirror_w8l8

END LIBRARY
