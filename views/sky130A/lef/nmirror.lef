VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nmirror
  CLASS BLOCK ;
  FOREIGN nmirror ;
  ORIGIN 5.940 2.140 ;
  SIZE 22.255 BY 12.620 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -3.340 4.970 -2.740 5.570 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -4.640 4.550 -4.040 5.150 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -5.940 4.130 -5.340 4.730 ;
    END
  END G
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.075 9.855 8.075 10.355 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -2.040 -2.015 16.190 -1.515 ;
      RECT -2.040 -1.515 -1.540 9.855 ;
      RECT -2.040 9.855 15.690 10.355 ;
      RECT -1.225 -1.170 -1.055 0.860 ;
      RECT -1.225 1.610 -1.055 3.640 ;
      RECT -1.225 4.390 -1.055 6.420 ;
      RECT -1.225 7.170 -1.055 9.200 ;
      RECT -0.885 0.955 0.885 1.285 ;
      RECT -0.885 3.735 0.885 4.065 ;
      RECT -0.885 6.515 0.885 6.845 ;
      RECT -0.885 9.295 0.885 9.625 ;
      RECT 1.055 -1.170 1.225 0.860 ;
      RECT 1.055 1.610 1.225 3.640 ;
      RECT 1.055 4.390 1.225 6.420 ;
      RECT 1.055 7.170 1.225 9.200 ;
      RECT 1.605 -1.170 1.775 0.860 ;
      RECT 1.605 1.610 1.775 3.640 ;
      RECT 1.605 4.390 1.775 6.420 ;
      RECT 1.605 7.170 1.775 9.200 ;
      RECT 1.945 0.955 3.715 1.285 ;
      RECT 1.945 3.735 3.715 4.065 ;
      RECT 1.945 6.515 3.715 6.845 ;
      RECT 1.945 9.295 3.715 9.625 ;
      RECT 3.885 -1.170 4.055 0.860 ;
      RECT 3.885 1.610 4.055 3.640 ;
      RECT 3.885 4.390 4.055 6.420 ;
      RECT 3.885 7.170 4.055 9.200 ;
      RECT 4.435 -1.170 4.605 0.860 ;
      RECT 4.435 1.610 4.605 3.640 ;
      RECT 4.435 4.390 4.605 6.420 ;
      RECT 4.435 7.170 4.605 9.200 ;
      RECT 4.775 0.955 6.545 1.285 ;
      RECT 4.775 3.735 6.545 4.065 ;
      RECT 4.775 6.515 6.545 6.845 ;
      RECT 4.775 9.295 6.545 9.625 ;
      RECT 6.715 -1.170 6.885 0.860 ;
      RECT 6.715 1.610 6.885 3.640 ;
      RECT 6.715 4.390 6.885 6.420 ;
      RECT 6.715 7.170 6.885 9.200 ;
      RECT 7.265 -1.170 7.435 0.860 ;
      RECT 7.265 1.610 7.435 3.640 ;
      RECT 7.265 4.390 7.435 6.420 ;
      RECT 7.265 7.170 7.435 9.200 ;
      RECT 7.605 0.955 9.375 1.285 ;
      RECT 7.605 3.735 9.375 4.065 ;
      RECT 7.605 6.515 9.375 6.845 ;
      RECT 7.605 9.295 9.375 9.625 ;
      RECT 9.545 -1.170 9.715 0.860 ;
      RECT 9.545 1.610 9.715 3.640 ;
      RECT 9.545 4.390 9.715 6.420 ;
      RECT 9.545 7.170 9.715 9.200 ;
      RECT 10.095 -1.170 10.265 0.860 ;
      RECT 10.095 1.610 10.265 3.640 ;
      RECT 10.095 4.390 10.265 6.420 ;
      RECT 10.095 7.170 10.265 9.200 ;
      RECT 10.435 0.955 12.205 1.285 ;
      RECT 10.435 3.735 12.205 4.065 ;
      RECT 10.435 6.515 12.205 6.845 ;
      RECT 10.435 9.295 12.205 9.625 ;
      RECT 12.375 -1.170 12.545 0.860 ;
      RECT 12.375 1.610 12.545 3.640 ;
      RECT 12.375 4.390 12.545 6.420 ;
      RECT 12.375 7.170 12.545 9.200 ;
      RECT 12.925 -1.170 13.095 0.860 ;
      RECT 12.925 1.610 13.095 3.640 ;
      RECT 12.925 4.390 13.095 6.420 ;
      RECT 12.925 7.170 13.095 9.200 ;
      RECT 13.265 0.955 15.035 1.285 ;
      RECT 13.265 3.735 15.035 4.065 ;
      RECT 13.265 6.515 15.035 6.845 ;
      RECT 13.265 9.295 15.035 9.625 ;
      RECT 15.205 -1.170 15.375 0.860 ;
      RECT 15.205 1.610 15.375 3.640 ;
      RECT 15.205 4.390 15.375 6.420 ;
      RECT 15.205 7.170 15.375 9.200 ;
      RECT 15.690 -1.515 16.190 10.355 ;
    LAYER met1 ;
      RECT -2.040 -2.015 16.190 -1.515 ;
      RECT -2.040 -1.515 -1.540 9.855 ;
      RECT -2.040 9.855 6.075 10.355 ;
      RECT -1.345 -1.155 -1.025 0.845 ;
      RECT -1.345 1.625 -1.025 3.625 ;
      RECT -1.345 4.405 -1.025 6.405 ;
      RECT -1.345 7.185 -1.025 9.185 ;
      RECT -0.885 -1.155 0.885 1.265 ;
      RECT -0.885 1.625 0.885 4.045 ;
      RECT -0.885 4.405 0.885 6.825 ;
      RECT -0.885 7.185 0.885 9.605 ;
      RECT 1.025 -1.155 1.345 0.845 ;
      RECT 1.025 1.625 1.345 3.625 ;
      RECT 1.025 4.405 1.345 6.405 ;
      RECT 1.025 7.185 1.345 9.185 ;
      RECT 1.485 -1.155 1.805 0.845 ;
      RECT 1.485 1.625 1.805 3.625 ;
      RECT 1.485 4.405 1.805 6.405 ;
      RECT 1.485 7.185 1.805 9.185 ;
      RECT 1.945 -1.155 3.715 1.265 ;
      RECT 1.945 1.625 3.715 4.045 ;
      RECT 1.945 4.405 3.715 6.825 ;
      RECT 1.945 7.185 3.715 9.605 ;
      RECT 3.855 -1.155 4.175 0.845 ;
      RECT 3.855 1.625 4.175 3.625 ;
      RECT 3.855 4.405 4.175 6.405 ;
      RECT 3.855 7.185 4.175 9.185 ;
      RECT 4.315 -1.155 4.635 0.845 ;
      RECT 4.315 1.625 4.635 3.625 ;
      RECT 4.315 4.405 4.635 6.405 ;
      RECT 4.315 7.185 4.635 9.185 ;
      RECT 4.775 -1.155 6.545 1.265 ;
      RECT 4.775 1.625 6.545 4.045 ;
      RECT 4.775 4.405 6.545 6.825 ;
      RECT 4.775 7.185 6.545 9.605 ;
      RECT 6.685 -1.155 7.005 0.845 ;
      RECT 6.685 1.625 7.005 3.625 ;
      RECT 6.685 4.405 7.005 6.405 ;
      RECT 6.685 7.185 7.005 9.185 ;
      RECT 7.145 -1.155 7.465 0.845 ;
      RECT 7.145 1.625 7.465 3.625 ;
      RECT 7.145 4.405 7.465 6.405 ;
      RECT 7.145 7.185 7.465 9.185 ;
      RECT 7.605 -1.155 9.375 1.265 ;
      RECT 7.605 1.625 9.375 4.045 ;
      RECT 7.605 4.405 9.375 6.825 ;
      RECT 7.605 7.185 9.375 9.605 ;
      RECT 8.075 9.855 16.190 10.355 ;
      RECT 9.515 -1.155 9.835 0.845 ;
      RECT 9.515 1.625 9.835 3.625 ;
      RECT 9.515 4.405 9.835 6.405 ;
      RECT 9.515 7.185 9.835 9.185 ;
      RECT 9.975 -1.155 10.295 0.845 ;
      RECT 9.975 1.625 10.295 3.625 ;
      RECT 9.975 4.405 10.295 6.405 ;
      RECT 9.975 7.185 10.295 9.185 ;
      RECT 10.435 -1.155 12.205 1.265 ;
      RECT 10.435 1.625 12.205 4.045 ;
      RECT 10.435 4.405 12.205 6.825 ;
      RECT 10.435 7.185 12.205 9.605 ;
      RECT 12.345 -1.155 12.665 0.845 ;
      RECT 12.345 1.625 12.665 3.625 ;
      RECT 12.345 4.405 12.665 6.405 ;
      RECT 12.345 7.185 12.665 9.185 ;
      RECT 12.805 -1.155 13.125 0.845 ;
      RECT 12.805 1.625 13.125 3.625 ;
      RECT 12.805 4.405 13.125 6.405 ;
      RECT 12.805 7.185 13.125 9.185 ;
      RECT 13.265 -1.155 15.035 1.265 ;
      RECT 13.265 1.625 15.035 4.045 ;
      RECT 13.265 4.405 15.035 6.825 ;
      RECT 13.265 7.185 15.035 9.605 ;
      RECT 15.175 -1.155 15.495 0.845 ;
      RECT 15.175 1.625 15.495 3.625 ;
      RECT 15.175 4.405 15.495 6.405 ;
      RECT 15.175 7.185 15.495 9.185 ;
      RECT 15.690 -1.515 16.190 9.855 ;
    LAYER met2 ;
      RECT -5.940 1.655 -5.825 1.915 ;
      RECT -5.940 4.435 -5.825 4.695 ;
      RECT -5.825 1.645 -5.455 1.925 ;
      RECT -5.825 4.425 -5.455 4.705 ;
      RECT -5.455 1.655 12.205 1.915 ;
      RECT -5.455 4.435 12.205 4.695 ;
      RECT -4.640 2.075 -4.525 2.335 ;
      RECT -4.640 4.855 -4.525 5.115 ;
      RECT -4.525 2.065 -4.155 2.345 ;
      RECT -4.525 4.845 -4.155 5.125 ;
      RECT -4.155 2.075 12.665 2.335 ;
      RECT -4.155 4.855 9.835 5.115 ;
      RECT -3.340 2.495 -3.225 2.755 ;
      RECT -3.340 5.275 -3.225 5.535 ;
      RECT -3.225 2.485 -2.855 2.765 ;
      RECT -3.225 5.265 -2.855 5.545 ;
      RECT -2.855 2.495 9.835 2.755 ;
      RECT -2.855 5.275 12.665 5.535 ;
      RECT -2.040 -1.125 15.495 -0.865 ;
      RECT -2.040 2.915 15.495 3.175 ;
      RECT -2.040 5.695 15.495 5.955 ;
      RECT -2.040 7.215 15.495 7.475 ;
    LAYER met3 ;
      RECT -5.940 1.620 -5.340 4.130 ;
      RECT -4.640 2.040 -4.040 4.550 ;
      RECT -3.340 2.460 -2.740 4.970 ;
  END
END nmirror

END LIBRARY
