VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ota_bias
  CLASS BLOCK ;
  FOREIGN ota_bias ;
  ORIGIN 3.340 2.220 ;
  SIZE 16.880 BY 10.100 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -3.340 1.685 -2.740 1.945 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -3.340 2.525 -2.740 2.785 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -3.340 2.105 -2.740 2.365 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.660 7.200 6.660 7.700 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT -2.040 -2.040 13.360 -1.540 ;
      RECT -2.040 -1.540 -1.540 7.200 ;
      RECT -2.040 7.200 12.860 7.700 ;
      RECT -1.225 -1.190 -1.055 0.840 ;
      RECT -1.225 1.640 -1.055 3.670 ;
      RECT -1.225 4.470 -1.055 6.500 ;
      RECT -0.885 0.980 0.885 1.310 ;
      RECT -0.885 3.810 0.885 4.140 ;
      RECT -0.885 6.640 0.885 6.970 ;
      RECT 1.055 -1.190 1.225 0.840 ;
      RECT 1.055 1.640 1.225 3.670 ;
      RECT 1.055 4.470 1.225 6.500 ;
      RECT 1.605 -1.190 1.775 0.840 ;
      RECT 1.605 1.640 1.775 3.670 ;
      RECT 1.605 4.470 1.775 6.500 ;
      RECT 1.945 0.980 3.715 1.310 ;
      RECT 1.945 3.810 3.715 4.140 ;
      RECT 1.945 6.640 3.715 6.970 ;
      RECT 3.885 -1.190 4.055 0.840 ;
      RECT 3.885 1.640 4.055 3.670 ;
      RECT 3.885 4.470 4.055 6.500 ;
      RECT 4.435 -1.190 4.605 0.840 ;
      RECT 4.435 1.640 4.605 3.670 ;
      RECT 4.435 4.470 4.605 6.500 ;
      RECT 4.775 0.980 6.545 1.310 ;
      RECT 4.775 3.810 6.545 4.140 ;
      RECT 4.775 6.640 6.545 6.970 ;
      RECT 6.715 -1.190 6.885 0.840 ;
      RECT 6.715 1.640 6.885 3.670 ;
      RECT 6.715 4.470 6.885 6.500 ;
      RECT 7.265 -1.190 7.435 0.840 ;
      RECT 7.265 1.640 7.435 3.670 ;
      RECT 7.265 4.470 7.435 6.500 ;
      RECT 7.605 0.980 9.375 1.310 ;
      RECT 7.605 3.810 9.375 4.140 ;
      RECT 7.605 6.640 9.375 6.970 ;
      RECT 9.545 -1.190 9.715 0.840 ;
      RECT 9.545 1.640 9.715 3.670 ;
      RECT 9.545 4.470 9.715 6.500 ;
      RECT 10.095 -1.190 10.265 0.840 ;
      RECT 10.095 1.640 10.265 3.670 ;
      RECT 10.095 4.470 10.265 6.500 ;
      RECT 10.435 0.980 12.205 1.310 ;
      RECT 10.435 3.810 12.205 4.140 ;
      RECT 10.435 6.640 12.205 6.970 ;
      RECT 12.375 -1.190 12.545 0.840 ;
      RECT 12.375 1.640 12.545 3.670 ;
      RECT 12.375 4.470 12.545 6.500 ;
      RECT 12.860 -1.540 13.360 7.700 ;
    LAYER met1 ;
      RECT -2.040 -2.040 13.360 -1.540 ;
      RECT -2.040 -1.540 -1.540 7.200 ;
      RECT -2.040 7.200 4.660 7.700 ;
      RECT -1.345 -1.175 -1.025 0.825 ;
      RECT -1.345 1.655 -1.025 3.655 ;
      RECT -1.345 4.485 -1.025 6.485 ;
      RECT -0.885 -1.175 0.885 1.290 ;
      RECT -0.885 1.655 0.885 4.120 ;
      RECT -0.885 4.485 0.885 6.950 ;
      RECT 1.025 -1.175 1.345 0.825 ;
      RECT 1.025 1.655 1.345 3.655 ;
      RECT 1.025 4.485 1.345 6.485 ;
      RECT 1.485 -1.175 1.805 0.825 ;
      RECT 1.485 1.655 1.805 3.655 ;
      RECT 1.485 4.485 1.805 6.485 ;
      RECT 1.945 -1.175 3.715 1.290 ;
      RECT 1.945 1.655 3.715 4.120 ;
      RECT 1.945 4.485 3.715 6.950 ;
      RECT 3.855 -1.175 4.175 0.825 ;
      RECT 3.855 1.655 4.175 3.655 ;
      RECT 3.855 4.485 4.175 6.485 ;
      RECT 4.315 -1.175 4.635 0.825 ;
      RECT 4.315 1.655 4.635 3.655 ;
      RECT 4.315 4.485 4.635 6.485 ;
      RECT 4.775 -1.175 6.545 1.290 ;
      RECT 4.775 1.655 6.545 4.120 ;
      RECT 4.775 4.485 6.545 6.950 ;
      RECT 6.660 7.200 13.360 7.700 ;
      RECT 6.685 -1.175 7.005 0.825 ;
      RECT 6.685 1.655 7.005 3.655 ;
      RECT 6.685 4.485 7.005 6.485 ;
      RECT 7.145 -1.175 7.465 0.825 ;
      RECT 7.145 1.655 7.465 3.655 ;
      RECT 7.145 4.485 7.465 6.485 ;
      RECT 7.605 -1.175 9.375 1.290 ;
      RECT 7.605 1.655 9.375 4.120 ;
      RECT 7.605 4.485 9.375 6.950 ;
      RECT 9.515 -1.175 9.835 0.825 ;
      RECT 9.515 1.655 9.835 3.655 ;
      RECT 9.515 4.485 9.835 6.485 ;
      RECT 9.975 -1.175 10.295 0.825 ;
      RECT 9.975 1.655 10.295 3.655 ;
      RECT 9.975 4.485 10.295 6.485 ;
      RECT 10.435 -1.175 12.205 1.290 ;
      RECT 10.435 1.655 12.205 4.120 ;
      RECT 10.435 4.485 12.205 6.950 ;
      RECT 12.345 -1.175 12.665 0.825 ;
      RECT 12.345 1.655 12.665 3.655 ;
      RECT 12.345 4.485 12.665 6.485 ;
      RECT 12.860 -1.540 13.360 7.200 ;
    LAYER met2 ;
      RECT -2.740 1.685 7.005 1.945 ;
      RECT -2.740 2.105 9.375 2.365 ;
      RECT -2.740 2.525 9.835 2.785 ;
      RECT -2.040 -1.145 12.665 -0.885 ;
      RECT -2.040 2.945 12.665 3.205 ;
      RECT -2.040 4.515 12.665 4.775 ;
  END
END ota_bias

END LIBRARY
