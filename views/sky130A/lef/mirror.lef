VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror
  CLASS BLOCK ;
  FOREIGN mirror ;
  ORIGIN 5.940 2.220 ;
  SIZE 25.140 BY 12.930 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -3.340 5.050 -2.740 5.650 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -4.640 4.630 -4.040 5.230 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -5.940 4.210 -5.340 4.810 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.490 10.030 9.490 10.530 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT -2.040 -2.040 19.020 -1.540 ;
      RECT -2.040 -1.540 -1.540 10.030 ;
      RECT -2.040 10.030 18.520 10.530 ;
      RECT -1.225 -1.190 -1.055 0.840 ;
      RECT -1.225 1.640 -1.055 3.670 ;
      RECT -1.225 4.470 -1.055 6.500 ;
      RECT -1.225 7.300 -1.055 9.330 ;
      RECT -0.885 0.980 0.885 1.310 ;
      RECT -0.885 3.810 0.885 4.140 ;
      RECT -0.885 6.640 0.885 6.970 ;
      RECT -0.885 9.470 0.885 9.800 ;
      RECT 1.055 -1.190 1.225 0.840 ;
      RECT 1.055 1.640 1.225 3.670 ;
      RECT 1.055 4.470 1.225 6.500 ;
      RECT 1.055 7.300 1.225 9.330 ;
      RECT 1.605 -1.190 1.775 0.840 ;
      RECT 1.605 1.640 1.775 3.670 ;
      RECT 1.605 4.470 1.775 6.500 ;
      RECT 1.605 7.300 1.775 9.330 ;
      RECT 1.945 0.980 3.715 1.310 ;
      RECT 1.945 3.810 3.715 4.140 ;
      RECT 1.945 6.640 3.715 6.970 ;
      RECT 1.945 9.470 3.715 9.800 ;
      RECT 3.885 -1.190 4.055 0.840 ;
      RECT 3.885 1.640 4.055 3.670 ;
      RECT 3.885 4.470 4.055 6.500 ;
      RECT 3.885 7.300 4.055 9.330 ;
      RECT 4.435 -1.190 4.605 0.840 ;
      RECT 4.435 1.640 4.605 3.670 ;
      RECT 4.435 4.470 4.605 6.500 ;
      RECT 4.435 7.300 4.605 9.330 ;
      RECT 4.775 0.980 6.545 1.310 ;
      RECT 4.775 3.810 6.545 4.140 ;
      RECT 4.775 6.640 6.545 6.970 ;
      RECT 4.775 9.470 6.545 9.800 ;
      RECT 6.715 -1.190 6.885 0.840 ;
      RECT 6.715 1.640 6.885 3.670 ;
      RECT 6.715 4.470 6.885 6.500 ;
      RECT 6.715 7.300 6.885 9.330 ;
      RECT 7.265 -1.190 7.435 0.840 ;
      RECT 7.265 1.640 7.435 3.670 ;
      RECT 7.265 4.470 7.435 6.500 ;
      RECT 7.265 7.300 7.435 9.330 ;
      RECT 7.605 0.980 9.375 1.310 ;
      RECT 7.605 3.810 9.375 4.140 ;
      RECT 7.605 6.640 9.375 6.970 ;
      RECT 7.605 9.470 9.375 9.800 ;
      RECT 9.545 -1.190 9.715 0.840 ;
      RECT 9.545 1.640 9.715 3.670 ;
      RECT 9.545 4.470 9.715 6.500 ;
      RECT 9.545 7.300 9.715 9.330 ;
      RECT 10.095 -1.190 10.265 0.840 ;
      RECT 10.095 1.640 10.265 3.670 ;
      RECT 10.095 4.470 10.265 6.500 ;
      RECT 10.095 7.300 10.265 9.330 ;
      RECT 10.435 0.980 12.205 1.310 ;
      RECT 10.435 3.810 12.205 4.140 ;
      RECT 10.435 6.640 12.205 6.970 ;
      RECT 10.435 9.470 12.205 9.800 ;
      RECT 12.375 -1.190 12.545 0.840 ;
      RECT 12.375 1.640 12.545 3.670 ;
      RECT 12.375 4.470 12.545 6.500 ;
      RECT 12.375 7.300 12.545 9.330 ;
      RECT 12.925 -1.190 13.095 0.840 ;
      RECT 12.925 1.640 13.095 3.670 ;
      RECT 12.925 4.470 13.095 6.500 ;
      RECT 12.925 7.300 13.095 9.330 ;
      RECT 13.265 0.980 15.035 1.310 ;
      RECT 13.265 3.810 15.035 4.140 ;
      RECT 13.265 6.640 15.035 6.970 ;
      RECT 13.265 9.470 15.035 9.800 ;
      RECT 15.205 -1.190 15.375 0.840 ;
      RECT 15.205 1.640 15.375 3.670 ;
      RECT 15.205 4.470 15.375 6.500 ;
      RECT 15.205 7.300 15.375 9.330 ;
      RECT 15.755 -1.190 15.925 0.840 ;
      RECT 15.755 1.640 15.925 3.670 ;
      RECT 15.755 4.470 15.925 6.500 ;
      RECT 15.755 7.300 15.925 9.330 ;
      RECT 16.095 0.980 17.865 1.310 ;
      RECT 16.095 3.810 17.865 4.140 ;
      RECT 16.095 6.640 17.865 6.970 ;
      RECT 16.095 9.470 17.865 9.800 ;
      RECT 18.035 -1.190 18.205 0.840 ;
      RECT 18.035 1.640 18.205 3.670 ;
      RECT 18.035 4.470 18.205 6.500 ;
      RECT 18.035 7.300 18.205 9.330 ;
      RECT 18.520 -1.540 19.020 10.530 ;
    LAYER met1 ;
      RECT -2.040 -2.040 19.020 -1.540 ;
      RECT -2.040 -1.540 -1.540 10.030 ;
      RECT -2.040 10.030 7.490 10.530 ;
      RECT -1.345 -1.175 -1.025 0.825 ;
      RECT -1.345 1.655 -1.025 3.655 ;
      RECT -1.345 4.485 -1.025 6.485 ;
      RECT -1.345 7.315 -1.025 9.315 ;
      RECT -0.885 -1.175 0.885 1.290 ;
      RECT -0.885 1.655 0.885 4.120 ;
      RECT -0.885 4.485 0.885 6.950 ;
      RECT -0.885 7.315 0.885 9.780 ;
      RECT 1.025 -1.175 1.345 0.825 ;
      RECT 1.025 1.655 1.345 3.655 ;
      RECT 1.025 4.485 1.345 6.485 ;
      RECT 1.025 7.315 1.345 9.315 ;
      RECT 1.485 -1.175 1.805 0.825 ;
      RECT 1.485 1.655 1.805 3.655 ;
      RECT 1.485 4.485 1.805 6.485 ;
      RECT 1.485 7.315 1.805 9.315 ;
      RECT 1.945 -1.175 3.715 1.290 ;
      RECT 1.945 1.655 3.715 4.120 ;
      RECT 1.945 4.485 3.715 6.950 ;
      RECT 1.945 7.315 3.715 9.780 ;
      RECT 3.855 -1.175 4.175 0.825 ;
      RECT 3.855 1.655 4.175 3.655 ;
      RECT 3.855 4.485 4.175 6.485 ;
      RECT 3.855 7.315 4.175 9.315 ;
      RECT 4.315 -1.175 4.635 0.825 ;
      RECT 4.315 1.655 4.635 3.655 ;
      RECT 4.315 4.485 4.635 6.485 ;
      RECT 4.315 7.315 4.635 9.315 ;
      RECT 4.775 -1.175 6.545 1.290 ;
      RECT 4.775 1.655 6.545 4.120 ;
      RECT 4.775 4.485 6.545 6.950 ;
      RECT 4.775 7.315 6.545 9.780 ;
      RECT 6.685 -1.175 7.005 0.825 ;
      RECT 6.685 1.655 7.005 3.655 ;
      RECT 6.685 4.485 7.005 6.485 ;
      RECT 6.685 7.315 7.005 9.315 ;
      RECT 7.145 -1.175 7.465 0.825 ;
      RECT 7.145 1.655 7.465 3.655 ;
      RECT 7.145 4.485 7.465 6.485 ;
      RECT 7.145 7.315 7.465 9.315 ;
      RECT 7.605 -1.175 9.375 1.290 ;
      RECT 7.605 1.655 9.375 4.120 ;
      RECT 7.605 4.485 9.375 6.950 ;
      RECT 7.605 7.315 9.375 9.780 ;
      RECT 9.490 10.030 19.020 10.530 ;
      RECT 9.515 -1.175 9.835 0.825 ;
      RECT 9.515 1.655 9.835 3.655 ;
      RECT 9.515 4.485 9.835 6.485 ;
      RECT 9.515 7.315 9.835 9.315 ;
      RECT 9.975 -1.175 10.295 0.825 ;
      RECT 9.975 1.655 10.295 3.655 ;
      RECT 9.975 4.485 10.295 6.485 ;
      RECT 9.975 7.315 10.295 9.315 ;
      RECT 10.435 -1.175 12.205 1.290 ;
      RECT 10.435 1.655 12.205 4.120 ;
      RECT 10.435 4.485 12.205 6.950 ;
      RECT 10.435 7.315 12.205 9.780 ;
      RECT 12.345 -1.175 12.665 0.825 ;
      RECT 12.345 1.655 12.665 3.655 ;
      RECT 12.345 4.485 12.665 6.485 ;
      RECT 12.345 7.315 12.665 9.315 ;
      RECT 12.805 -1.175 13.125 0.825 ;
      RECT 12.805 1.655 13.125 3.655 ;
      RECT 12.805 4.485 13.125 6.485 ;
      RECT 12.805 7.315 13.125 9.315 ;
      RECT 13.265 -1.175 15.035 1.290 ;
      RECT 13.265 1.655 15.035 4.120 ;
      RECT 13.265 4.485 15.035 6.950 ;
      RECT 13.265 7.315 15.035 9.780 ;
      RECT 15.175 -1.175 15.495 0.825 ;
      RECT 15.175 1.655 15.495 3.655 ;
      RECT 15.175 4.485 15.495 6.485 ;
      RECT 15.175 7.315 15.495 9.315 ;
      RECT 15.635 -1.175 15.955 0.825 ;
      RECT 15.635 1.655 15.955 3.655 ;
      RECT 15.635 4.485 15.955 6.485 ;
      RECT 15.635 7.315 15.955 9.315 ;
      RECT 16.095 -1.175 17.865 1.290 ;
      RECT 16.095 1.655 17.865 4.120 ;
      RECT 16.095 4.485 17.865 6.950 ;
      RECT 16.095 7.315 17.865 9.780 ;
      RECT 18.005 -1.175 18.325 0.825 ;
      RECT 18.005 1.655 18.325 3.655 ;
      RECT 18.005 4.485 18.325 6.485 ;
      RECT 18.005 7.315 18.325 9.315 ;
      RECT 18.520 -1.540 19.020 10.030 ;
    LAYER met2 ;
      RECT -5.940 1.685 -5.825 1.945 ;
      RECT -5.940 4.515 -5.825 4.775 ;
      RECT -5.825 1.675 -5.455 1.955 ;
      RECT -5.825 4.505 -5.455 4.785 ;
      RECT -5.455 1.685 15.035 1.945 ;
      RECT -5.455 4.515 15.035 4.775 ;
      RECT -4.640 2.105 -4.525 2.365 ;
      RECT -4.640 4.935 -4.525 5.195 ;
      RECT -4.525 2.095 -4.155 2.375 ;
      RECT -4.525 4.925 -4.155 5.205 ;
      RECT -4.155 2.105 15.495 2.365 ;
      RECT -4.155 4.935 15.495 5.195 ;
      RECT -3.340 2.525 -3.225 2.785 ;
      RECT -3.340 5.355 -3.225 5.615 ;
      RECT -3.225 2.515 -2.855 2.795 ;
      RECT -3.225 5.345 -2.855 5.625 ;
      RECT -2.855 2.525 9.835 2.785 ;
      RECT -2.855 5.355 9.835 5.615 ;
      RECT -2.040 -1.145 18.325 -0.885 ;
      RECT -2.040 2.945 18.325 3.205 ;
      RECT -2.040 5.775 18.325 6.035 ;
      RECT -2.040 7.345 18.325 7.605 ;
    LAYER met3 ;
      RECT -5.940 1.650 -5.340 4.210 ;
      RECT -4.640 2.070 -4.040 4.630 ;
      RECT -3.340 2.490 -2.740 5.050 ;
  END
END mirror

END LIBRARY
