VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pair
  CLASS BLOCK ;
  FOREIGN pair ;
  ORIGIN 6.740 2.220 ;
  SIZE 17.610 BY 12.930 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -2.840 5.470 -2.240 6.070 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -4.140 5.050 -3.540 5.650 ;
    END
  END DB
  PIN INP
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -5.440 4.630 -4.840 5.230 ;
    END
  END INP
  PIN INN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -6.740 4.210 -6.140 4.810 ;
    END
  END INN
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.575 10.030 5.575 10.530 ;
    END
  END S
  OBS
    LAYER li1 ;
      RECT -1.540 -2.040 10.690 -1.540 ;
      RECT -1.540 -1.540 -1.040 10.030 ;
      RECT -1.540 10.030 10.190 10.530 ;
      RECT -0.725 -1.190 -0.555 0.840 ;
      RECT -0.725 1.640 -0.555 3.670 ;
      RECT -0.725 4.470 -0.555 6.500 ;
      RECT -0.725 7.300 -0.555 9.330 ;
      RECT -0.385 0.980 0.385 1.310 ;
      RECT -0.385 3.810 0.385 4.140 ;
      RECT -0.385 6.640 0.385 6.970 ;
      RECT -0.385 9.470 0.385 9.800 ;
      RECT 0.555 -1.190 0.725 0.840 ;
      RECT 0.555 1.640 0.725 3.670 ;
      RECT 0.555 4.470 0.725 6.500 ;
      RECT 0.555 7.300 0.725 9.330 ;
      RECT 1.105 -1.190 1.275 0.840 ;
      RECT 1.105 1.640 1.275 3.670 ;
      RECT 1.105 4.470 1.275 6.500 ;
      RECT 1.105 7.300 1.275 9.330 ;
      RECT 1.445 0.980 2.215 1.310 ;
      RECT 1.445 3.810 2.215 4.140 ;
      RECT 1.445 6.640 2.215 6.970 ;
      RECT 1.445 9.470 2.215 9.800 ;
      RECT 2.385 -1.190 2.555 0.840 ;
      RECT 2.385 1.640 2.555 3.670 ;
      RECT 2.385 4.470 2.555 6.500 ;
      RECT 2.385 7.300 2.555 9.330 ;
      RECT 2.935 -1.190 3.105 0.840 ;
      RECT 2.935 1.640 3.105 3.670 ;
      RECT 2.935 4.470 3.105 6.500 ;
      RECT 2.935 7.300 3.105 9.330 ;
      RECT 3.275 0.980 4.045 1.310 ;
      RECT 3.275 3.810 4.045 4.140 ;
      RECT 3.275 6.640 4.045 6.970 ;
      RECT 3.275 9.470 4.045 9.800 ;
      RECT 4.215 -1.190 4.385 0.840 ;
      RECT 4.215 1.640 4.385 3.670 ;
      RECT 4.215 4.470 4.385 6.500 ;
      RECT 4.215 7.300 4.385 9.330 ;
      RECT 4.765 -1.190 4.935 0.840 ;
      RECT 4.765 1.640 4.935 3.670 ;
      RECT 4.765 4.470 4.935 6.500 ;
      RECT 4.765 7.300 4.935 9.330 ;
      RECT 5.105 0.980 5.875 1.310 ;
      RECT 5.105 3.810 5.875 4.140 ;
      RECT 5.105 6.640 5.875 6.970 ;
      RECT 5.105 9.470 5.875 9.800 ;
      RECT 6.045 -1.190 6.215 0.840 ;
      RECT 6.045 1.640 6.215 3.670 ;
      RECT 6.045 4.470 6.215 6.500 ;
      RECT 6.045 7.300 6.215 9.330 ;
      RECT 6.595 -1.190 6.765 0.840 ;
      RECT 6.595 1.640 6.765 3.670 ;
      RECT 6.595 4.470 6.765 6.500 ;
      RECT 6.595 7.300 6.765 9.330 ;
      RECT 6.935 0.980 7.705 1.310 ;
      RECT 6.935 3.810 7.705 4.140 ;
      RECT 6.935 6.640 7.705 6.970 ;
      RECT 6.935 9.470 7.705 9.800 ;
      RECT 7.875 -1.190 8.045 0.840 ;
      RECT 7.875 1.640 8.045 3.670 ;
      RECT 7.875 4.470 8.045 6.500 ;
      RECT 7.875 7.300 8.045 9.330 ;
      RECT 8.425 -1.190 8.595 0.840 ;
      RECT 8.425 1.640 8.595 3.670 ;
      RECT 8.425 4.470 8.595 6.500 ;
      RECT 8.425 7.300 8.595 9.330 ;
      RECT 8.765 0.980 9.535 1.310 ;
      RECT 8.765 3.810 9.535 4.140 ;
      RECT 8.765 6.640 9.535 6.970 ;
      RECT 8.765 9.470 9.535 9.800 ;
      RECT 9.705 -1.190 9.875 0.840 ;
      RECT 9.705 1.640 9.875 3.670 ;
      RECT 9.705 4.470 9.875 6.500 ;
      RECT 9.705 7.300 9.875 9.330 ;
      RECT 10.190 -1.540 10.690 10.530 ;
    LAYER met1 ;
      RECT -1.540 -2.040 10.690 -1.540 ;
      RECT -1.540 -1.540 -1.040 10.030 ;
      RECT -1.540 10.030 3.575 10.530 ;
      RECT -0.845 -1.175 -0.525 0.825 ;
      RECT -0.845 1.655 -0.525 3.655 ;
      RECT -0.845 4.485 -0.525 6.485 ;
      RECT -0.845 7.315 -0.525 9.315 ;
      RECT -0.385 -1.175 0.385 1.290 ;
      RECT -0.385 1.655 0.385 4.120 ;
      RECT -0.385 4.485 0.385 6.950 ;
      RECT -0.385 7.315 0.385 9.780 ;
      RECT 0.525 -1.175 0.845 0.825 ;
      RECT 0.525 1.655 0.845 3.655 ;
      RECT 0.525 4.485 0.845 6.485 ;
      RECT 0.525 7.315 0.845 9.315 ;
      RECT 0.985 -1.175 1.305 0.825 ;
      RECT 0.985 1.655 1.305 3.655 ;
      RECT 0.985 4.485 1.305 6.485 ;
      RECT 0.985 7.315 1.305 9.315 ;
      RECT 1.445 -1.175 2.215 1.290 ;
      RECT 1.445 1.655 2.215 4.120 ;
      RECT 1.445 4.485 2.215 6.950 ;
      RECT 1.445 7.315 2.215 9.780 ;
      RECT 2.355 -1.175 2.675 0.825 ;
      RECT 2.355 1.655 2.675 3.655 ;
      RECT 2.355 4.485 2.675 6.485 ;
      RECT 2.355 7.315 2.675 9.315 ;
      RECT 2.815 -1.175 3.135 0.825 ;
      RECT 2.815 1.655 3.135 3.655 ;
      RECT 2.815 4.485 3.135 6.485 ;
      RECT 2.815 7.315 3.135 9.315 ;
      RECT 3.275 -1.175 4.045 1.290 ;
      RECT 3.275 1.655 4.045 4.120 ;
      RECT 3.275 4.485 4.045 6.950 ;
      RECT 3.275 7.315 4.045 9.780 ;
      RECT 4.185 -1.175 4.505 0.825 ;
      RECT 4.185 1.655 4.505 3.655 ;
      RECT 4.185 4.485 4.505 6.485 ;
      RECT 4.185 7.315 4.505 9.315 ;
      RECT 4.645 -1.175 4.965 0.825 ;
      RECT 4.645 1.655 4.965 3.655 ;
      RECT 4.645 4.485 4.965 6.485 ;
      RECT 4.645 7.315 4.965 9.315 ;
      RECT 5.105 -1.175 5.875 1.290 ;
      RECT 5.105 1.655 5.875 4.120 ;
      RECT 5.105 4.485 5.875 6.950 ;
      RECT 5.105 7.315 5.875 9.780 ;
      RECT 5.575 10.030 10.690 10.530 ;
      RECT 6.015 -1.175 6.335 0.825 ;
      RECT 6.015 1.655 6.335 3.655 ;
      RECT 6.015 4.485 6.335 6.485 ;
      RECT 6.015 7.315 6.335 9.315 ;
      RECT 6.475 -1.175 6.795 0.825 ;
      RECT 6.475 1.655 6.795 3.655 ;
      RECT 6.475 4.485 6.795 6.485 ;
      RECT 6.475 7.315 6.795 9.315 ;
      RECT 6.935 -1.175 7.705 1.290 ;
      RECT 6.935 1.655 7.705 4.120 ;
      RECT 6.935 4.485 7.705 6.950 ;
      RECT 6.935 7.315 7.705 9.780 ;
      RECT 7.845 -1.175 8.165 0.825 ;
      RECT 7.845 1.655 8.165 3.655 ;
      RECT 7.845 4.485 8.165 6.485 ;
      RECT 7.845 7.315 8.165 9.315 ;
      RECT 8.305 -1.175 8.625 0.825 ;
      RECT 8.305 1.655 8.625 3.655 ;
      RECT 8.305 4.485 8.625 6.485 ;
      RECT 8.305 7.315 8.625 9.315 ;
      RECT 8.765 -1.175 9.535 1.290 ;
      RECT 8.765 1.655 9.535 4.120 ;
      RECT 8.765 4.485 9.535 6.950 ;
      RECT 8.765 7.315 9.535 9.780 ;
      RECT 9.675 -1.175 9.995 0.825 ;
      RECT 9.675 1.655 9.995 3.655 ;
      RECT 9.675 4.485 9.995 6.485 ;
      RECT 9.675 7.315 9.995 9.315 ;
      RECT 10.190 -1.540 10.690 10.030 ;
    LAYER met2 ;
      RECT -6.740 1.685 -6.625 1.945 ;
      RECT -6.740 4.515 -6.625 4.775 ;
      RECT -6.625 1.675 -6.255 1.955 ;
      RECT -6.625 4.505 -6.255 4.785 ;
      RECT -6.255 1.685 7.705 1.945 ;
      RECT -6.255 4.515 5.875 4.775 ;
      RECT -5.440 2.105 -5.325 2.365 ;
      RECT -5.440 4.935 -5.325 5.195 ;
      RECT -5.325 2.095 -4.955 2.375 ;
      RECT -5.325 4.925 -4.955 5.205 ;
      RECT -4.955 2.105 5.875 2.365 ;
      RECT -4.955 4.935 7.705 5.195 ;
      RECT -4.140 2.525 -4.025 2.785 ;
      RECT -4.140 5.355 -4.025 5.615 ;
      RECT -4.025 2.515 -3.655 2.795 ;
      RECT -4.025 5.345 -3.655 5.625 ;
      RECT -3.655 2.525 8.165 2.785 ;
      RECT -3.655 5.355 6.335 5.615 ;
      RECT -2.840 2.945 -2.725 3.205 ;
      RECT -2.840 5.775 -2.725 6.035 ;
      RECT -2.725 2.935 -2.355 3.215 ;
      RECT -2.725 5.765 -2.355 6.045 ;
      RECT -2.355 2.945 6.335 3.205 ;
      RECT -2.355 5.775 8.165 6.035 ;
      RECT -1.540 -1.145 9.995 -0.885 ;
      RECT -1.540 3.365 9.995 3.625 ;
      RECT -1.540 6.195 9.995 6.455 ;
      RECT -1.540 7.345 9.995 7.605 ;
    LAYER met3 ;
      RECT -6.740 1.650 -6.140 4.210 ;
      RECT -5.440 2.070 -4.840 4.630 ;
      RECT -4.140 2.490 -3.540 5.050 ;
      RECT -2.840 2.910 -2.240 5.470 ;
  END
END pair

END LIBRARY
