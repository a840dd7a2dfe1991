VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mirror_lvt_w20l20
  CLASS BLOCK ;
  FOREIGN mirror_lvt_w20l20 ;
  ORIGIN 14.940 11.220 ;
  SIZE 130.310 BY 87.180 ;
  PIN DA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -12.340 33.530 -11.740 34.130 ;
    END
  END DA
  PIN DB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -13.640 33.120 -13.040 33.720 ;
    END
  END DB
  PIN G
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT -14.940 32.710 -14.340 33.310 ;
    END
  END G
  PIN VDD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 51.075 75.280 53.075 75.780 ;
    END
  END VDD
  OBS
    LAYER li1 ;
      RECT -11.040 -11.040 115.190 -10.540 ;
      RECT -11.040 -10.540 -10.540 10.540 ;
      RECT -11.040 10.540 114.690 11.040 ;
      RECT -11.040 11.040 -10.540 32.120 ;
      RECT -11.040 32.120 114.690 32.620 ;
      RECT -11.040 32.620 -10.540 53.700 ;
      RECT -11.040 53.700 114.690 54.200 ;
      RECT -11.040 54.200 -10.540 75.280 ;
      RECT -11.040 75.280 114.690 75.780 ;
      RECT -10.225 -10.030 -10.055 9.680 ;
      RECT -10.225 11.550 -10.055 31.260 ;
      RECT -10.225 33.130 -10.055 52.840 ;
      RECT -10.225 54.710 -10.055 74.420 ;
      RECT -1.495 9.980 1.495 10.310 ;
      RECT -1.495 31.560 1.495 31.890 ;
      RECT -1.495 53.140 1.495 53.470 ;
      RECT -1.495 74.720 1.495 75.050 ;
      RECT 10.055 -10.030 10.225 9.680 ;
      RECT 10.055 11.550 10.225 31.260 ;
      RECT 10.055 33.130 10.225 52.840 ;
      RECT 10.055 54.710 10.225 74.420 ;
      RECT 10.605 -10.030 10.775 9.680 ;
      RECT 10.605 11.550 10.775 31.260 ;
      RECT 10.605 33.130 10.775 52.840 ;
      RECT 10.605 54.710 10.775 74.420 ;
      RECT 19.335 9.980 22.325 10.310 ;
      RECT 19.335 31.560 22.325 31.890 ;
      RECT 19.335 53.140 22.325 53.470 ;
      RECT 19.335 74.720 22.325 75.050 ;
      RECT 30.885 -10.030 31.055 9.680 ;
      RECT 30.885 11.550 31.055 31.260 ;
      RECT 30.885 33.130 31.055 52.840 ;
      RECT 30.885 54.710 31.055 74.420 ;
      RECT 31.435 -10.030 31.605 9.680 ;
      RECT 31.435 11.550 31.605 31.260 ;
      RECT 31.435 33.130 31.605 52.840 ;
      RECT 31.435 54.710 31.605 74.420 ;
      RECT 40.165 9.980 43.155 10.310 ;
      RECT 40.165 31.560 43.155 31.890 ;
      RECT 40.165 53.140 43.155 53.470 ;
      RECT 40.165 74.720 43.155 75.050 ;
      RECT 51.715 -10.030 51.885 9.680 ;
      RECT 51.715 11.550 51.885 31.260 ;
      RECT 51.715 33.130 51.885 52.840 ;
      RECT 51.715 54.710 51.885 74.420 ;
      RECT 52.265 -10.030 52.435 9.680 ;
      RECT 52.265 11.550 52.435 31.260 ;
      RECT 52.265 33.130 52.435 52.840 ;
      RECT 52.265 54.710 52.435 74.420 ;
      RECT 60.995 9.980 63.985 10.310 ;
      RECT 60.995 31.560 63.985 31.890 ;
      RECT 60.995 53.140 63.985 53.470 ;
      RECT 60.995 74.720 63.985 75.050 ;
      RECT 72.545 -10.030 72.715 9.680 ;
      RECT 72.545 11.550 72.715 31.260 ;
      RECT 72.545 33.130 72.715 52.840 ;
      RECT 72.545 54.710 72.715 74.420 ;
      RECT 73.095 -10.030 73.265 9.680 ;
      RECT 73.095 11.550 73.265 31.260 ;
      RECT 73.095 33.130 73.265 52.840 ;
      RECT 73.095 54.710 73.265 74.420 ;
      RECT 81.825 9.980 84.815 10.310 ;
      RECT 81.825 31.560 84.815 31.890 ;
      RECT 81.825 53.140 84.815 53.470 ;
      RECT 81.825 74.720 84.815 75.050 ;
      RECT 93.375 -10.030 93.545 9.680 ;
      RECT 93.375 11.550 93.545 31.260 ;
      RECT 93.375 33.130 93.545 52.840 ;
      RECT 93.375 54.710 93.545 74.420 ;
      RECT 93.925 -10.030 94.095 9.680 ;
      RECT 93.925 11.550 94.095 31.260 ;
      RECT 93.925 33.130 94.095 52.840 ;
      RECT 93.925 54.710 94.095 74.420 ;
      RECT 102.655 9.980 105.645 10.310 ;
      RECT 102.655 31.560 105.645 31.890 ;
      RECT 102.655 53.140 105.645 53.470 ;
      RECT 102.655 74.720 105.645 75.050 ;
      RECT 114.205 -10.030 114.375 9.680 ;
      RECT 114.205 11.550 114.375 31.260 ;
      RECT 114.205 33.130 114.375 52.840 ;
      RECT 114.205 54.710 114.375 74.420 ;
      RECT 114.690 -10.540 115.190 75.780 ;
    LAYER met1 ;
      RECT -11.040 -11.040 115.190 -10.540 ;
      RECT -11.040 -10.540 -10.540 10.540 ;
      RECT -11.040 10.540 114.690 11.040 ;
      RECT -11.040 11.040 -10.540 32.120 ;
      RECT -11.040 32.120 114.690 32.620 ;
      RECT -11.040 32.620 -10.540 53.700 ;
      RECT -11.040 53.700 114.690 54.200 ;
      RECT -11.040 54.200 -10.540 75.780 ;
      RECT -10.540 75.280 51.075 75.780 ;
      RECT -10.345 -10.175 -10.025 9.825 ;
      RECT -10.345 11.405 -10.025 31.405 ;
      RECT -10.345 32.985 -10.025 52.985 ;
      RECT -10.345 54.565 -10.025 74.565 ;
      RECT -1.495 -10.175 1.495 10.290 ;
      RECT -1.495 11.405 1.495 31.870 ;
      RECT -1.495 32.985 1.495 53.450 ;
      RECT -1.495 54.565 1.495 75.030 ;
      RECT 10.025 -10.175 10.345 9.825 ;
      RECT 10.025 11.405 10.345 31.405 ;
      RECT 10.025 32.985 10.345 52.985 ;
      RECT 10.025 54.565 10.345 74.565 ;
      RECT 10.485 -10.175 10.805 9.825 ;
      RECT 10.485 11.405 10.805 31.405 ;
      RECT 10.485 32.985 10.805 52.985 ;
      RECT 10.485 54.565 10.805 74.565 ;
      RECT 19.335 -10.175 22.325 10.290 ;
      RECT 19.335 11.405 22.325 31.870 ;
      RECT 19.335 32.985 22.325 53.450 ;
      RECT 19.335 54.565 22.325 75.030 ;
      RECT 30.855 -10.175 31.175 9.825 ;
      RECT 30.855 11.405 31.175 31.405 ;
      RECT 30.855 32.985 31.175 52.985 ;
      RECT 30.855 54.565 31.175 74.565 ;
      RECT 31.315 -10.175 31.635 9.825 ;
      RECT 31.315 11.405 31.635 31.405 ;
      RECT 31.315 32.985 31.635 52.985 ;
      RECT 31.315 54.565 31.635 74.565 ;
      RECT 40.165 -10.175 43.155 10.290 ;
      RECT 40.165 11.405 43.155 31.870 ;
      RECT 40.165 32.985 43.155 53.450 ;
      RECT 40.165 54.565 43.155 75.030 ;
      RECT 51.685 -10.175 52.005 9.825 ;
      RECT 51.685 11.405 52.005 31.405 ;
      RECT 51.685 32.985 52.005 52.985 ;
      RECT 51.685 54.565 52.005 74.565 ;
      RECT 52.145 -10.175 52.465 9.825 ;
      RECT 52.145 11.405 52.465 31.405 ;
      RECT 52.145 32.985 52.465 52.985 ;
      RECT 52.145 54.565 52.465 74.565 ;
      RECT 53.075 75.280 115.190 75.780 ;
      RECT 60.995 -10.175 63.985 10.290 ;
      RECT 60.995 11.405 63.985 31.870 ;
      RECT 60.995 32.985 63.985 53.450 ;
      RECT 60.995 54.565 63.985 75.030 ;
      RECT 72.515 -10.175 72.835 9.825 ;
      RECT 72.515 11.405 72.835 31.405 ;
      RECT 72.515 32.985 72.835 52.985 ;
      RECT 72.515 54.565 72.835 74.565 ;
      RECT 72.975 -10.175 73.295 9.825 ;
      RECT 72.975 11.405 73.295 31.405 ;
      RECT 72.975 32.985 73.295 52.985 ;
      RECT 72.975 54.565 73.295 74.565 ;
      RECT 81.825 -10.175 84.815 10.290 ;
      RECT 81.825 11.405 84.815 31.870 ;
      RECT 81.825 32.985 84.815 53.450 ;
      RECT 81.825 54.565 84.815 75.030 ;
      RECT 93.345 -10.175 93.665 9.825 ;
      RECT 93.345 11.405 93.665 31.405 ;
      RECT 93.345 32.985 93.665 52.985 ;
      RECT 93.345 54.565 93.665 74.565 ;
      RECT 93.805 -10.175 94.125 9.825 ;
      RECT 93.805 11.405 94.125 31.405 ;
      RECT 93.805 32.985 94.125 52.985 ;
      RECT 93.805 54.565 94.125 74.565 ;
      RECT 102.655 -10.175 105.645 10.290 ;
      RECT 102.655 11.405 105.645 31.870 ;
      RECT 102.655 32.985 105.645 53.450 ;
      RECT 102.655 54.565 105.645 75.030 ;
      RECT 114.175 -10.175 114.495 9.825 ;
      RECT 114.175 11.405 114.495 31.405 ;
      RECT 114.175 32.985 114.495 52.985 ;
      RECT 114.175 54.565 114.495 74.565 ;
      RECT 114.690 -10.540 115.190 75.280 ;
    LAYER met2 ;
      RECT -14.940 11.435 -14.825 11.695 ;
      RECT -14.940 33.015 -14.825 33.275 ;
      RECT -14.825 11.425 -14.455 11.705 ;
      RECT -14.825 33.005 -14.455 33.285 ;
      RECT -14.455 11.435 84.815 11.695 ;
      RECT -14.455 33.015 84.815 33.275 ;
      RECT -13.640 11.845 -13.525 12.105 ;
      RECT -13.640 33.425 -13.525 33.685 ;
      RECT -13.525 11.835 -13.155 12.115 ;
      RECT -13.525 33.415 -13.155 33.695 ;
      RECT -13.155 11.845 93.665 12.105 ;
      RECT -13.155 33.425 72.835 33.685 ;
      RECT -12.340 12.255 -12.225 12.515 ;
      RECT -12.340 33.835 -12.225 34.095 ;
      RECT -12.225 12.245 -11.855 12.525 ;
      RECT -12.225 33.825 -11.855 34.105 ;
      RECT -11.855 12.255 72.835 12.515 ;
      RECT -11.855 33.835 93.665 34.095 ;
      RECT -11.040 -10.145 114.495 -9.885 ;
      RECT -11.040 12.665 114.495 12.925 ;
      RECT -11.040 34.245 114.495 34.505 ;
      RECT -11.040 54.595 114.495 54.855 ;
    LAYER met3 ;
      RECT -14.940 11.400 -14.340 32.710 ;
      RECT -13.640 11.810 -13.040 33.120 ;
      RECT -12.340 12.220 -11.740 33.530 ;
  END
END mirror_lvt_w20l20

END LIBRARY
