VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nmirror_w20l20
  CLASS BLOCK ;
  FOREIGN nmirror_w20l20 ;
  ORIGIN 14.940 11.140 ;
  SIZE 130.255 BY 86.870 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -12.340 33.450 -11.740 34.050 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -13.640 33.040 -13.040 33.640 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -14.940 32.630 -14.340 33.230 ;
    END
  END G
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 51.075 75.105 53.075 75.605 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -11.040 -11.015 115.190 -10.515 ;
      RECT -11.040 -10.515 -10.540 10.515 ;
      RECT -11.040 10.515 114.690 11.015 ;
      RECT -11.040 11.015 -10.540 32.045 ;
      RECT -11.040 32.045 114.690 32.545 ;
      RECT -11.040 32.545 -10.540 53.575 ;
      RECT -11.040 53.575 114.690 54.075 ;
      RECT -11.040 54.075 -10.540 75.105 ;
      RECT -11.040 75.105 114.690 75.605 ;
      RECT -10.225 -10.010 -10.055 9.700 ;
      RECT -10.225 11.520 -10.055 31.230 ;
      RECT -10.225 33.050 -10.055 52.760 ;
      RECT -10.225 54.580 -10.055 74.290 ;
      RECT -1.495 9.955 1.495 10.285 ;
      RECT -1.495 31.485 1.495 31.815 ;
      RECT -1.495 53.015 1.495 53.345 ;
      RECT -1.495 74.545 1.495 74.875 ;
      RECT 10.055 -10.010 10.225 9.700 ;
      RECT 10.055 11.520 10.225 31.230 ;
      RECT 10.055 33.050 10.225 52.760 ;
      RECT 10.055 54.580 10.225 74.290 ;
      RECT 10.605 -10.010 10.775 9.700 ;
      RECT 10.605 11.520 10.775 31.230 ;
      RECT 10.605 33.050 10.775 52.760 ;
      RECT 10.605 54.580 10.775 74.290 ;
      RECT 19.335 9.955 22.325 10.285 ;
      RECT 19.335 31.485 22.325 31.815 ;
      RECT 19.335 53.015 22.325 53.345 ;
      RECT 19.335 74.545 22.325 74.875 ;
      RECT 30.885 -10.010 31.055 9.700 ;
      RECT 30.885 11.520 31.055 31.230 ;
      RECT 30.885 33.050 31.055 52.760 ;
      RECT 30.885 54.580 31.055 74.290 ;
      RECT 31.435 -10.010 31.605 9.700 ;
      RECT 31.435 11.520 31.605 31.230 ;
      RECT 31.435 33.050 31.605 52.760 ;
      RECT 31.435 54.580 31.605 74.290 ;
      RECT 40.165 9.955 43.155 10.285 ;
      RECT 40.165 31.485 43.155 31.815 ;
      RECT 40.165 53.015 43.155 53.345 ;
      RECT 40.165 74.545 43.155 74.875 ;
      RECT 51.715 -10.010 51.885 9.700 ;
      RECT 51.715 11.520 51.885 31.230 ;
      RECT 51.715 33.050 51.885 52.760 ;
      RECT 51.715 54.580 51.885 74.290 ;
      RECT 52.265 -10.010 52.435 9.700 ;
      RECT 52.265 11.520 52.435 31.230 ;
      RECT 52.265 33.050 52.435 52.760 ;
      RECT 52.265 54.580 52.435 74.290 ;
      RECT 60.995 9.955 63.985 10.285 ;
      RECT 60.995 31.485 63.985 31.815 ;
      RECT 60.995 53.015 63.985 53.345 ;
      RECT 60.995 74.545 63.985 74.875 ;
      RECT 72.545 -10.010 72.715 9.700 ;
      RECT 72.545 11.520 72.715 31.230 ;
      RECT 72.545 33.050 72.715 52.760 ;
      RECT 72.545 54.580 72.715 74.290 ;
      RECT 73.095 -10.010 73.265 9.700 ;
      RECT 73.095 11.520 73.265 31.230 ;
      RECT 73.095 33.050 73.265 52.760 ;
      RECT 73.095 54.580 73.265 74.290 ;
      RECT 81.825 9.955 84.815 10.285 ;
      RECT 81.825 31.485 84.815 31.815 ;
      RECT 81.825 53.015 84.815 53.345 ;
      RECT 81.825 74.545 84.815 74.875 ;
      RECT 93.375 -10.010 93.545 9.700 ;
      RECT 93.375 11.520 93.545 31.230 ;
      RECT 93.375 33.050 93.545 52.760 ;
      RECT 93.375 54.580 93.545 74.290 ;
      RECT 93.925 -10.010 94.095 9.700 ;
      RECT 93.925 11.520 94.095 31.230 ;
      RECT 93.925 33.050 94.095 52.760 ;
      RECT 93.925 54.580 94.095 74.290 ;
      RECT 102.655 9.955 105.645 10.285 ;
      RECT 102.655 31.485 105.645 31.815 ;
      RECT 102.655 53.015 105.645 53.345 ;
      RECT 102.655 74.545 105.645 74.875 ;
      RECT 114.205 -10.010 114.375 9.700 ;
      RECT 114.205 11.520 114.375 31.230 ;
      RECT 114.205 33.050 114.375 52.760 ;
      RECT 114.205 54.580 114.375 74.290 ;
      RECT 114.690 -10.515 115.190 75.605 ;
    LAYER met1 ;
      RECT -11.040 -11.015 115.190 -10.515 ;
      RECT -11.040 -10.515 -10.540 10.515 ;
      RECT -11.040 10.515 114.690 11.015 ;
      RECT -11.040 11.015 -10.540 32.045 ;
      RECT -11.040 32.045 114.690 32.545 ;
      RECT -11.040 32.545 -10.540 53.575 ;
      RECT -11.040 53.575 114.690 54.075 ;
      RECT -11.040 54.075 -10.540 75.605 ;
      RECT -10.540 75.105 51.075 75.605 ;
      RECT -10.345 -10.155 -10.025 9.845 ;
      RECT -10.345 11.375 -10.025 31.375 ;
      RECT -10.345 32.905 -10.025 52.905 ;
      RECT -10.345 54.435 -10.025 74.435 ;
      RECT -1.495 -10.155 1.495 10.265 ;
      RECT -1.495 11.375 1.495 31.795 ;
      RECT -1.495 32.905 1.495 53.325 ;
      RECT -1.495 54.435 1.495 74.855 ;
      RECT 10.025 -10.155 10.345 9.845 ;
      RECT 10.025 11.375 10.345 31.375 ;
      RECT 10.025 32.905 10.345 52.905 ;
      RECT 10.025 54.435 10.345 74.435 ;
      RECT 10.485 -10.155 10.805 9.845 ;
      RECT 10.485 11.375 10.805 31.375 ;
      RECT 10.485 32.905 10.805 52.905 ;
      RECT 10.485 54.435 10.805 74.435 ;
      RECT 19.335 -10.155 22.325 10.265 ;
      RECT 19.335 11.375 22.325 31.795 ;
      RECT 19.335 32.905 22.325 53.325 ;
      RECT 19.335 54.435 22.325 74.855 ;
      RECT 30.855 -10.155 31.175 9.845 ;
      RECT 30.855 11.375 31.175 31.375 ;
      RECT 30.855 32.905 31.175 52.905 ;
      RECT 30.855 54.435 31.175 74.435 ;
      RECT 31.315 -10.155 31.635 9.845 ;
      RECT 31.315 11.375 31.635 31.375 ;
      RECT 31.315 32.905 31.635 52.905 ;
      RECT 31.315 54.435 31.635 74.435 ;
      RECT 40.165 -10.155 43.155 10.265 ;
      RECT 40.165 11.375 43.155 31.795 ;
      RECT 40.165 32.905 43.155 53.325 ;
      RECT 40.165 54.435 43.155 74.855 ;
      RECT 51.685 -10.155 52.005 9.845 ;
      RECT 51.685 11.375 52.005 31.375 ;
      RECT 51.685 32.905 52.005 52.905 ;
      RECT 51.685 54.435 52.005 74.435 ;
      RECT 52.145 -10.155 52.465 9.845 ;
      RECT 52.145 11.375 52.465 31.375 ;
      RECT 52.145 32.905 52.465 52.905 ;
      RECT 52.145 54.435 52.465 74.435 ;
      RECT 53.075 75.105 115.190 75.605 ;
      RECT 60.995 -10.155 63.985 10.265 ;
      RECT 60.995 11.375 63.985 31.795 ;
      RECT 60.995 32.905 63.985 53.325 ;
      RECT 60.995 54.435 63.985 74.855 ;
      RECT 72.515 -10.155 72.835 9.845 ;
      RECT 72.515 11.375 72.835 31.375 ;
      RECT 72.515 32.905 72.835 52.905 ;
      RECT 72.515 54.435 72.835 74.435 ;
      RECT 72.975 -10.155 73.295 9.845 ;
      RECT 72.975 11.375 73.295 31.375 ;
      RECT 72.975 32.905 73.295 52.905 ;
      RECT 72.975 54.435 73.295 74.435 ;
      RECT 81.825 -10.155 84.815 10.265 ;
      RECT 81.825 11.375 84.815 31.795 ;
      RECT 81.825 32.905 84.815 53.325 ;
      RECT 81.825 54.435 84.815 74.855 ;
      RECT 93.345 -10.155 93.665 9.845 ;
      RECT 93.345 11.375 93.665 31.375 ;
      RECT 93.345 32.905 93.665 52.905 ;
      RECT 93.345 54.435 93.665 74.435 ;
      RECT 93.805 -10.155 94.125 9.845 ;
      RECT 93.805 11.375 94.125 31.375 ;
      RECT 93.805 32.905 94.125 52.905 ;
      RECT 93.805 54.435 94.125 74.435 ;
      RECT 102.655 -10.155 105.645 10.265 ;
      RECT 102.655 11.375 105.645 31.795 ;
      RECT 102.655 32.905 105.645 53.325 ;
      RECT 102.655 54.435 105.645 74.855 ;
      RECT 114.175 -10.155 114.495 9.845 ;
      RECT 114.175 11.375 114.495 31.375 ;
      RECT 114.175 32.905 114.495 52.905 ;
      RECT 114.175 54.435 114.495 74.435 ;
      RECT 114.690 -10.515 115.190 75.105 ;
    LAYER met2 ;
      RECT -14.940 11.405 -14.825 11.665 ;
      RECT -14.940 32.935 -14.825 33.195 ;
      RECT -14.825 11.395 -14.455 11.675 ;
      RECT -14.825 32.925 -14.455 33.205 ;
      RECT -14.455 11.405 84.815 11.665 ;
      RECT -14.455 32.935 84.815 33.195 ;
      RECT -13.640 11.815 -13.525 12.075 ;
      RECT -13.640 33.345 -13.525 33.605 ;
      RECT -13.525 11.805 -13.155 12.085 ;
      RECT -13.525 33.335 -13.155 33.615 ;
      RECT -13.155 11.815 93.665 12.075 ;
      RECT -13.155 33.345 72.835 33.605 ;
      RECT -12.340 12.225 -12.225 12.485 ;
      RECT -12.340 33.755 -12.225 34.015 ;
      RECT -12.225 12.215 -11.855 12.495 ;
      RECT -12.225 33.745 -11.855 34.025 ;
      RECT -11.855 12.225 72.835 12.485 ;
      RECT -11.855 33.755 93.665 34.015 ;
      RECT -11.040 -10.125 114.495 -9.865 ;
      RECT -11.040 12.635 114.495 12.895 ;
      RECT -11.040 34.165 114.495 34.425 ;
      RECT -11.040 54.465 114.495 54.725 ;
    LAYER met3 ;
      RECT -14.940 11.370 -14.340 32.630 ;
      RECT -13.640 11.780 -13.040 33.040 ;
      RECT -12.340 12.190 -11.740 33.450 ;
  END
END nmirror_w20l20

END LIBRARY
