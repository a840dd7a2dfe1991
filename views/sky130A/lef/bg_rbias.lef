VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bg_rbias
  CLASS BLOCK ;
  FOREIGN bg_rbias ;
  ORIGIN 6.840 17.760 ;
  SIZE 35.165 BY 133.980 ;
  PIN RP1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -6.840 80.550 -6.240 80.870 ;
    END
  END RP1
  PIN RP2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -6.840 48.650 -6.240 48.970 ;
    END
  END RP2
  PIN RBA
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -6.840 81.010 -6.240 81.330 ;
    END
  END RBA
  PIN RBB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -6.840 81.470 -6.240 81.790 ;
    END
  END RBB
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 12.280 115.595 14.280 116.095 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -1.640 -17.635 28.200 -17.135 ;
      RECT -1.640 -17.135 -1.140 115.595 ;
      RECT -1.640 115.595 28.200 116.095 ;
      RECT -0.175 -16.150 0.175 -13.990 ;
      RECT -0.175 13.990 0.175 16.150 ;
      RECT -0.175 16.670 0.175 18.830 ;
      RECT -0.175 46.810 0.175 48.970 ;
      RECT -0.175 49.490 0.175 51.650 ;
      RECT -0.175 79.630 0.175 81.790 ;
      RECT -0.175 82.310 0.175 84.470 ;
      RECT -0.175 112.450 0.175 114.610 ;
      RECT 0.655 -16.150 1.005 -13.990 ;
      RECT 0.655 13.990 1.005 16.150 ;
      RECT 0.655 16.670 1.005 18.830 ;
      RECT 0.655 46.810 1.005 48.970 ;
      RECT 0.655 49.490 1.005 51.650 ;
      RECT 0.655 79.630 1.005 81.790 ;
      RECT 0.655 82.310 1.005 84.470 ;
      RECT 0.655 112.450 1.005 114.610 ;
      RECT 1.485 -16.150 1.835 -13.990 ;
      RECT 1.485 13.990 1.835 16.150 ;
      RECT 1.485 16.670 1.835 18.830 ;
      RECT 1.485 46.810 1.835 48.970 ;
      RECT 1.485 49.490 1.835 51.650 ;
      RECT 1.485 79.630 1.835 81.790 ;
      RECT 1.485 82.310 1.835 84.470 ;
      RECT 1.485 112.450 1.835 114.610 ;
      RECT 2.315 -16.150 2.665 -13.990 ;
      RECT 2.315 13.990 2.665 16.150 ;
      RECT 2.315 16.670 2.665 18.830 ;
      RECT 2.315 46.810 2.665 48.970 ;
      RECT 2.315 49.490 2.665 51.650 ;
      RECT 2.315 79.630 2.665 81.790 ;
      RECT 2.315 82.310 2.665 84.470 ;
      RECT 2.315 112.450 2.665 114.610 ;
      RECT 3.145 -16.150 3.495 -13.990 ;
      RECT 3.145 13.990 3.495 16.150 ;
      RECT 3.145 16.670 3.495 18.830 ;
      RECT 3.145 46.810 3.495 48.970 ;
      RECT 3.145 49.490 3.495 51.650 ;
      RECT 3.145 79.630 3.495 81.790 ;
      RECT 3.145 82.310 3.495 84.470 ;
      RECT 3.145 112.450 3.495 114.610 ;
      RECT 3.975 -16.150 4.325 -13.990 ;
      RECT 3.975 13.990 4.325 16.150 ;
      RECT 3.975 16.670 4.325 18.830 ;
      RECT 3.975 46.810 4.325 48.970 ;
      RECT 3.975 49.490 4.325 51.650 ;
      RECT 3.975 79.630 4.325 81.790 ;
      RECT 3.975 82.310 4.325 84.470 ;
      RECT 3.975 112.450 4.325 114.610 ;
      RECT 4.805 -16.150 5.155 -13.990 ;
      RECT 4.805 13.990 5.155 16.150 ;
      RECT 4.805 16.670 5.155 18.830 ;
      RECT 4.805 46.810 5.155 48.970 ;
      RECT 4.805 49.490 5.155 51.650 ;
      RECT 4.805 79.630 5.155 81.790 ;
      RECT 4.805 82.310 5.155 84.470 ;
      RECT 4.805 112.450 5.155 114.610 ;
      RECT 5.635 -16.150 5.985 -13.990 ;
      RECT 5.635 13.990 5.985 16.150 ;
      RECT 5.635 16.670 5.985 18.830 ;
      RECT 5.635 46.810 5.985 48.970 ;
      RECT 5.635 49.490 5.985 51.650 ;
      RECT 5.635 79.630 5.985 81.790 ;
      RECT 5.635 82.310 5.985 84.470 ;
      RECT 5.635 112.450 5.985 114.610 ;
      RECT 6.465 -16.150 6.815 -13.990 ;
      RECT 6.465 13.990 6.815 16.150 ;
      RECT 6.465 16.670 6.815 18.830 ;
      RECT 6.465 46.810 6.815 48.970 ;
      RECT 6.465 49.490 6.815 51.650 ;
      RECT 6.465 79.630 6.815 81.790 ;
      RECT 6.465 82.310 6.815 84.470 ;
      RECT 6.465 112.450 6.815 114.610 ;
      RECT 7.295 -16.150 7.645 -13.990 ;
      RECT 7.295 13.990 7.645 16.150 ;
      RECT 7.295 16.670 7.645 18.830 ;
      RECT 7.295 46.810 7.645 48.970 ;
      RECT 7.295 49.490 7.645 51.650 ;
      RECT 7.295 79.630 7.645 81.790 ;
      RECT 7.295 82.310 7.645 84.470 ;
      RECT 7.295 112.450 7.645 114.610 ;
      RECT 8.125 -16.150 8.475 -13.990 ;
      RECT 8.125 13.990 8.475 16.150 ;
      RECT 8.125 16.670 8.475 18.830 ;
      RECT 8.125 46.810 8.475 48.970 ;
      RECT 8.125 49.490 8.475 51.650 ;
      RECT 8.125 79.630 8.475 81.790 ;
      RECT 8.125 82.310 8.475 84.470 ;
      RECT 8.125 112.450 8.475 114.610 ;
      RECT 8.955 -16.150 9.305 -13.990 ;
      RECT 8.955 13.990 9.305 16.150 ;
      RECT 8.955 16.670 9.305 18.830 ;
      RECT 8.955 46.810 9.305 48.970 ;
      RECT 8.955 49.490 9.305 51.650 ;
      RECT 8.955 79.630 9.305 81.790 ;
      RECT 8.955 82.310 9.305 84.470 ;
      RECT 8.955 112.450 9.305 114.610 ;
      RECT 9.785 -16.150 10.135 -13.990 ;
      RECT 9.785 13.990 10.135 16.150 ;
      RECT 9.785 16.670 10.135 18.830 ;
      RECT 9.785 46.810 10.135 48.970 ;
      RECT 9.785 49.490 10.135 51.650 ;
      RECT 9.785 79.630 10.135 81.790 ;
      RECT 9.785 82.310 10.135 84.470 ;
      RECT 9.785 112.450 10.135 114.610 ;
      RECT 10.615 -16.150 10.965 -13.990 ;
      RECT 10.615 13.990 10.965 16.150 ;
      RECT 10.615 16.670 10.965 18.830 ;
      RECT 10.615 46.810 10.965 48.970 ;
      RECT 10.615 49.490 10.965 51.650 ;
      RECT 10.615 79.630 10.965 81.790 ;
      RECT 10.615 82.310 10.965 84.470 ;
      RECT 10.615 112.450 10.965 114.610 ;
      RECT 11.445 -16.150 11.795 -13.990 ;
      RECT 11.445 13.990 11.795 16.150 ;
      RECT 11.445 16.670 11.795 18.830 ;
      RECT 11.445 46.810 11.795 48.970 ;
      RECT 11.445 49.490 11.795 51.650 ;
      RECT 11.445 79.630 11.795 81.790 ;
      RECT 11.445 82.310 11.795 84.470 ;
      RECT 11.445 112.450 11.795 114.610 ;
      RECT 12.275 -16.150 12.625 -13.990 ;
      RECT 12.275 13.990 12.625 16.150 ;
      RECT 12.275 16.670 12.625 18.830 ;
      RECT 12.275 46.810 12.625 48.970 ;
      RECT 12.275 49.490 12.625 51.650 ;
      RECT 12.275 79.630 12.625 81.790 ;
      RECT 12.275 82.310 12.625 84.470 ;
      RECT 12.275 112.450 12.625 114.610 ;
      RECT 13.105 -16.150 13.455 -13.990 ;
      RECT 13.105 13.990 13.455 16.150 ;
      RECT 13.105 16.670 13.455 18.830 ;
      RECT 13.105 46.810 13.455 48.970 ;
      RECT 13.105 49.490 13.455 51.650 ;
      RECT 13.105 79.630 13.455 81.790 ;
      RECT 13.105 82.310 13.455 84.470 ;
      RECT 13.105 112.450 13.455 114.610 ;
      RECT 13.935 -16.150 14.285 -13.990 ;
      RECT 13.935 13.990 14.285 16.150 ;
      RECT 13.935 16.670 14.285 18.830 ;
      RECT 13.935 46.810 14.285 48.970 ;
      RECT 13.935 49.490 14.285 51.650 ;
      RECT 13.935 79.630 14.285 81.790 ;
      RECT 13.935 82.310 14.285 84.470 ;
      RECT 13.935 112.450 14.285 114.610 ;
      RECT 14.765 -16.150 15.115 -13.990 ;
      RECT 14.765 13.990 15.115 16.150 ;
      RECT 14.765 16.670 15.115 18.830 ;
      RECT 14.765 46.810 15.115 48.970 ;
      RECT 14.765 49.490 15.115 51.650 ;
      RECT 14.765 79.630 15.115 81.790 ;
      RECT 14.765 82.310 15.115 84.470 ;
      RECT 14.765 112.450 15.115 114.610 ;
      RECT 15.595 -16.150 15.945 -13.990 ;
      RECT 15.595 13.990 15.945 16.150 ;
      RECT 15.595 16.670 15.945 18.830 ;
      RECT 15.595 46.810 15.945 48.970 ;
      RECT 15.595 49.490 15.945 51.650 ;
      RECT 15.595 79.630 15.945 81.790 ;
      RECT 15.595 82.310 15.945 84.470 ;
      RECT 15.595 112.450 15.945 114.610 ;
      RECT 16.425 -16.150 16.775 -13.990 ;
      RECT 16.425 13.990 16.775 16.150 ;
      RECT 16.425 16.670 16.775 18.830 ;
      RECT 16.425 46.810 16.775 48.970 ;
      RECT 16.425 49.490 16.775 51.650 ;
      RECT 16.425 79.630 16.775 81.790 ;
      RECT 16.425 82.310 16.775 84.470 ;
      RECT 16.425 112.450 16.775 114.610 ;
      RECT 17.255 -16.150 17.605 -13.990 ;
      RECT 17.255 13.990 17.605 16.150 ;
      RECT 17.255 16.670 17.605 18.830 ;
      RECT 17.255 46.810 17.605 48.970 ;
      RECT 17.255 49.490 17.605 51.650 ;
      RECT 17.255 79.630 17.605 81.790 ;
      RECT 17.255 82.310 17.605 84.470 ;
      RECT 17.255 112.450 17.605 114.610 ;
      RECT 18.085 -16.150 18.435 -13.990 ;
      RECT 18.085 13.990 18.435 16.150 ;
      RECT 18.085 16.670 18.435 18.830 ;
      RECT 18.085 46.810 18.435 48.970 ;
      RECT 18.085 49.490 18.435 51.650 ;
      RECT 18.085 79.630 18.435 81.790 ;
      RECT 18.085 82.310 18.435 84.470 ;
      RECT 18.085 112.450 18.435 114.610 ;
      RECT 18.915 -16.150 19.265 -13.990 ;
      RECT 18.915 13.990 19.265 16.150 ;
      RECT 18.915 16.670 19.265 18.830 ;
      RECT 18.915 46.810 19.265 48.970 ;
      RECT 18.915 49.490 19.265 51.650 ;
      RECT 18.915 79.630 19.265 81.790 ;
      RECT 18.915 82.310 19.265 84.470 ;
      RECT 18.915 112.450 19.265 114.610 ;
      RECT 19.745 -16.150 20.095 -13.990 ;
      RECT 19.745 13.990 20.095 16.150 ;
      RECT 19.745 16.670 20.095 18.830 ;
      RECT 19.745 46.810 20.095 48.970 ;
      RECT 19.745 49.490 20.095 51.650 ;
      RECT 19.745 79.630 20.095 81.790 ;
      RECT 19.745 82.310 20.095 84.470 ;
      RECT 19.745 112.450 20.095 114.610 ;
      RECT 20.575 -16.150 20.925 -13.990 ;
      RECT 20.575 13.990 20.925 16.150 ;
      RECT 20.575 16.670 20.925 18.830 ;
      RECT 20.575 46.810 20.925 48.970 ;
      RECT 20.575 49.490 20.925 51.650 ;
      RECT 20.575 79.630 20.925 81.790 ;
      RECT 20.575 82.310 20.925 84.470 ;
      RECT 20.575 112.450 20.925 114.610 ;
      RECT 21.405 -16.150 21.755 -13.990 ;
      RECT 21.405 13.990 21.755 16.150 ;
      RECT 21.405 16.670 21.755 18.830 ;
      RECT 21.405 46.810 21.755 48.970 ;
      RECT 21.405 49.490 21.755 51.650 ;
      RECT 21.405 79.630 21.755 81.790 ;
      RECT 21.405 82.310 21.755 84.470 ;
      RECT 21.405 112.450 21.755 114.610 ;
      RECT 22.235 -16.150 22.585 -13.990 ;
      RECT 22.235 13.990 22.585 16.150 ;
      RECT 22.235 16.670 22.585 18.830 ;
      RECT 22.235 46.810 22.585 48.970 ;
      RECT 22.235 49.490 22.585 51.650 ;
      RECT 22.235 79.630 22.585 81.790 ;
      RECT 22.235 82.310 22.585 84.470 ;
      RECT 22.235 112.450 22.585 114.610 ;
      RECT 23.065 -16.150 23.415 -13.990 ;
      RECT 23.065 13.990 23.415 16.150 ;
      RECT 23.065 16.670 23.415 18.830 ;
      RECT 23.065 46.810 23.415 48.970 ;
      RECT 23.065 49.490 23.415 51.650 ;
      RECT 23.065 79.630 23.415 81.790 ;
      RECT 23.065 82.310 23.415 84.470 ;
      RECT 23.065 112.450 23.415 114.610 ;
      RECT 23.895 -16.150 24.245 -13.990 ;
      RECT 23.895 13.990 24.245 16.150 ;
      RECT 23.895 16.670 24.245 18.830 ;
      RECT 23.895 46.810 24.245 48.970 ;
      RECT 23.895 49.490 24.245 51.650 ;
      RECT 23.895 79.630 24.245 81.790 ;
      RECT 23.895 82.310 24.245 84.470 ;
      RECT 23.895 112.450 24.245 114.610 ;
      RECT 24.725 -16.150 25.075 -13.990 ;
      RECT 24.725 13.990 25.075 16.150 ;
      RECT 24.725 16.670 25.075 18.830 ;
      RECT 24.725 46.810 25.075 48.970 ;
      RECT 24.725 49.490 25.075 51.650 ;
      RECT 24.725 79.630 25.075 81.790 ;
      RECT 24.725 82.310 25.075 84.470 ;
      RECT 24.725 112.450 25.075 114.610 ;
      RECT 25.555 -16.150 25.905 -13.990 ;
      RECT 25.555 13.990 25.905 16.150 ;
      RECT 25.555 16.670 25.905 18.830 ;
      RECT 25.555 46.810 25.905 48.970 ;
      RECT 25.555 49.490 25.905 51.650 ;
      RECT 25.555 79.630 25.905 81.790 ;
      RECT 25.555 82.310 25.905 84.470 ;
      RECT 25.555 112.450 25.905 114.610 ;
      RECT 26.385 -16.150 26.735 -13.990 ;
      RECT 26.385 13.990 26.735 16.150 ;
      RECT 26.385 16.670 26.735 18.830 ;
      RECT 26.385 46.810 26.735 48.970 ;
      RECT 26.385 49.490 26.735 51.650 ;
      RECT 26.385 79.630 26.735 81.790 ;
      RECT 26.385 82.310 26.735 84.470 ;
      RECT 26.385 112.450 26.735 114.610 ;
      RECT 27.700 -17.135 28.200 115.595 ;
    LAYER met1 ;
      RECT -1.640 -17.635 28.200 -17.135 ;
      RECT -1.640 -17.135 -1.140 115.595 ;
      RECT -1.640 115.595 12.280 116.095 ;
      RECT -0.175 -16.150 0.175 -0.070 ;
      RECT -0.175 0.070 0.175 16.150 ;
      RECT -0.175 16.670 0.175 32.750 ;
      RECT -0.175 32.890 0.175 48.970 ;
      RECT -0.175 49.490 0.175 65.570 ;
      RECT -0.175 65.710 0.175 81.790 ;
      RECT -0.175 82.310 0.175 98.390 ;
      RECT -0.175 98.530 0.175 114.610 ;
      RECT 0.655 -16.150 1.005 -0.070 ;
      RECT 0.655 0.070 1.005 16.150 ;
      RECT 0.655 16.670 1.005 32.750 ;
      RECT 0.655 32.890 1.005 48.970 ;
      RECT 0.655 49.490 1.005 65.570 ;
      RECT 0.655 65.710 1.005 81.790 ;
      RECT 0.655 82.310 1.005 98.390 ;
      RECT 0.655 98.530 1.005 114.610 ;
      RECT 1.485 -16.150 1.835 -0.070 ;
      RECT 1.485 0.070 1.835 16.150 ;
      RECT 1.485 16.670 1.835 32.750 ;
      RECT 1.485 32.890 1.835 48.970 ;
      RECT 1.485 49.490 1.835 65.570 ;
      RECT 1.485 65.710 1.835 81.790 ;
      RECT 1.485 82.310 1.835 98.390 ;
      RECT 1.485 98.530 1.835 114.610 ;
      RECT 2.315 -16.150 2.665 -0.070 ;
      RECT 2.315 0.070 2.665 16.150 ;
      RECT 2.315 16.670 2.665 32.750 ;
      RECT 2.315 32.890 2.665 48.970 ;
      RECT 2.315 49.490 2.665 65.570 ;
      RECT 2.315 65.710 2.665 81.790 ;
      RECT 2.315 82.310 2.665 98.390 ;
      RECT 2.315 98.530 2.665 114.610 ;
      RECT 3.145 -16.150 3.495 -0.070 ;
      RECT 3.145 0.070 3.495 16.150 ;
      RECT 3.145 16.670 3.495 32.750 ;
      RECT 3.145 32.890 3.495 48.970 ;
      RECT 3.145 49.490 3.495 65.570 ;
      RECT 3.145 65.710 3.495 81.790 ;
      RECT 3.145 82.310 3.495 98.390 ;
      RECT 3.145 98.530 3.495 114.610 ;
      RECT 3.975 -16.150 4.325 -0.070 ;
      RECT 3.975 0.070 4.325 16.150 ;
      RECT 3.975 16.670 4.325 32.750 ;
      RECT 3.975 32.890 4.325 48.970 ;
      RECT 3.975 49.490 4.325 65.570 ;
      RECT 3.975 65.710 4.325 81.790 ;
      RECT 3.975 82.310 4.325 98.390 ;
      RECT 3.975 98.530 4.325 114.610 ;
      RECT 4.805 -16.150 5.155 -0.070 ;
      RECT 4.805 0.070 5.155 16.150 ;
      RECT 4.805 16.670 5.155 32.750 ;
      RECT 4.805 32.890 5.155 48.970 ;
      RECT 4.805 49.490 5.155 65.570 ;
      RECT 4.805 65.710 5.155 81.790 ;
      RECT 4.805 82.310 5.155 98.390 ;
      RECT 4.805 98.530 5.155 114.610 ;
      RECT 5.635 -16.150 5.985 -0.070 ;
      RECT 5.635 0.070 5.985 16.150 ;
      RECT 5.635 16.670 5.985 32.750 ;
      RECT 5.635 32.890 5.985 48.970 ;
      RECT 5.635 49.490 5.985 65.570 ;
      RECT 5.635 65.710 5.985 81.790 ;
      RECT 5.635 82.310 5.985 98.390 ;
      RECT 5.635 98.530 5.985 114.610 ;
      RECT 6.465 -16.150 6.815 -0.070 ;
      RECT 6.465 0.070 6.815 16.150 ;
      RECT 6.465 16.670 6.815 32.750 ;
      RECT 6.465 32.890 6.815 48.970 ;
      RECT 6.465 49.490 6.815 65.570 ;
      RECT 6.465 65.710 6.815 81.790 ;
      RECT 6.465 82.310 6.815 98.390 ;
      RECT 6.465 98.530 6.815 114.610 ;
      RECT 7.295 -16.150 7.645 -0.070 ;
      RECT 7.295 0.070 7.645 16.150 ;
      RECT 7.295 16.670 7.645 32.750 ;
      RECT 7.295 32.890 7.645 48.970 ;
      RECT 7.295 49.490 7.645 65.570 ;
      RECT 7.295 65.710 7.645 81.790 ;
      RECT 7.295 82.310 7.645 98.390 ;
      RECT 7.295 98.530 7.645 114.610 ;
      RECT 8.125 -16.150 8.475 -0.070 ;
      RECT 8.125 0.070 8.475 16.150 ;
      RECT 8.125 16.670 8.475 32.750 ;
      RECT 8.125 32.890 8.475 48.970 ;
      RECT 8.125 49.490 8.475 65.570 ;
      RECT 8.125 65.710 8.475 81.790 ;
      RECT 8.125 82.310 8.475 98.390 ;
      RECT 8.125 98.530 8.475 114.610 ;
      RECT 8.955 -16.150 9.305 -0.070 ;
      RECT 8.955 0.070 9.305 16.150 ;
      RECT 8.955 16.670 9.305 32.750 ;
      RECT 8.955 32.890 9.305 48.970 ;
      RECT 8.955 49.490 9.305 65.570 ;
      RECT 8.955 65.710 9.305 81.790 ;
      RECT 8.955 82.310 9.305 98.390 ;
      RECT 8.955 98.530 9.305 114.610 ;
      RECT 9.785 -16.150 10.135 -0.070 ;
      RECT 9.785 0.070 10.135 16.150 ;
      RECT 9.785 16.670 10.135 32.750 ;
      RECT 9.785 32.890 10.135 48.970 ;
      RECT 9.785 49.490 10.135 65.570 ;
      RECT 9.785 65.710 10.135 81.790 ;
      RECT 9.785 82.310 10.135 98.390 ;
      RECT 9.785 98.530 10.135 114.610 ;
      RECT 10.615 -16.150 10.965 -0.070 ;
      RECT 10.615 0.070 10.965 16.150 ;
      RECT 10.615 16.670 10.965 32.750 ;
      RECT 10.615 32.890 10.965 48.970 ;
      RECT 10.615 49.490 10.965 65.570 ;
      RECT 10.615 65.710 10.965 81.790 ;
      RECT 10.615 82.310 10.965 98.390 ;
      RECT 10.615 98.530 10.965 114.610 ;
      RECT 11.445 -16.150 11.795 -0.070 ;
      RECT 11.445 0.070 11.795 16.150 ;
      RECT 11.445 16.670 11.795 32.750 ;
      RECT 11.445 32.890 11.795 48.970 ;
      RECT 11.445 49.490 11.795 65.570 ;
      RECT 11.445 65.710 11.795 81.790 ;
      RECT 11.445 82.310 11.795 98.390 ;
      RECT 11.445 98.530 11.795 114.610 ;
      RECT 12.275 -16.150 12.625 -0.070 ;
      RECT 12.275 0.070 12.625 16.150 ;
      RECT 12.275 16.670 12.625 32.750 ;
      RECT 12.275 32.890 12.625 48.970 ;
      RECT 12.275 49.490 12.625 65.570 ;
      RECT 12.275 65.710 12.625 81.790 ;
      RECT 12.275 82.310 12.625 98.390 ;
      RECT 12.275 98.530 12.625 114.610 ;
      RECT 13.105 -16.150 13.455 -0.070 ;
      RECT 13.105 0.070 13.455 16.150 ;
      RECT 13.105 16.670 13.455 32.750 ;
      RECT 13.105 32.890 13.455 48.970 ;
      RECT 13.105 49.490 13.455 65.570 ;
      RECT 13.105 65.710 13.455 81.790 ;
      RECT 13.105 82.310 13.455 98.390 ;
      RECT 13.105 98.530 13.455 114.610 ;
      RECT 13.935 -16.150 14.285 -0.070 ;
      RECT 13.935 0.070 14.285 16.150 ;
      RECT 13.935 16.670 14.285 32.750 ;
      RECT 13.935 32.890 14.285 48.970 ;
      RECT 13.935 49.490 14.285 65.570 ;
      RECT 13.935 65.710 14.285 81.790 ;
      RECT 13.935 82.310 14.285 98.390 ;
      RECT 13.935 98.530 14.285 114.610 ;
      RECT 14.280 115.595 28.200 116.095 ;
      RECT 14.765 -16.150 15.115 -0.070 ;
      RECT 14.765 0.070 15.115 16.150 ;
      RECT 14.765 16.670 15.115 32.750 ;
      RECT 14.765 32.890 15.115 48.970 ;
      RECT 14.765 49.490 15.115 65.570 ;
      RECT 14.765 65.710 15.115 81.790 ;
      RECT 14.765 82.310 15.115 98.390 ;
      RECT 14.765 98.530 15.115 114.610 ;
      RECT 15.595 -16.150 15.945 -0.070 ;
      RECT 15.595 0.070 15.945 16.150 ;
      RECT 15.595 16.670 15.945 32.750 ;
      RECT 15.595 32.890 15.945 48.970 ;
      RECT 15.595 49.490 15.945 65.570 ;
      RECT 15.595 65.710 15.945 81.790 ;
      RECT 15.595 82.310 15.945 98.390 ;
      RECT 15.595 98.530 15.945 114.610 ;
      RECT 16.425 -16.150 16.775 -0.070 ;
      RECT 16.425 0.070 16.775 16.150 ;
      RECT 16.425 16.670 16.775 32.750 ;
      RECT 16.425 32.890 16.775 48.970 ;
      RECT 16.425 49.490 16.775 65.570 ;
      RECT 16.425 65.710 16.775 81.790 ;
      RECT 16.425 82.310 16.775 98.390 ;
      RECT 16.425 98.530 16.775 114.610 ;
      RECT 17.255 -16.150 17.605 -0.070 ;
      RECT 17.255 0.070 17.605 16.150 ;
      RECT 17.255 16.670 17.605 32.750 ;
      RECT 17.255 32.890 17.605 48.970 ;
      RECT 17.255 49.490 17.605 65.570 ;
      RECT 17.255 65.710 17.605 81.790 ;
      RECT 17.255 82.310 17.605 98.390 ;
      RECT 17.255 98.530 17.605 114.610 ;
      RECT 18.085 -16.150 18.435 -0.070 ;
      RECT 18.085 0.070 18.435 16.150 ;
      RECT 18.085 16.670 18.435 32.750 ;
      RECT 18.085 32.890 18.435 48.970 ;
      RECT 18.085 49.490 18.435 65.570 ;
      RECT 18.085 65.710 18.435 81.790 ;
      RECT 18.085 82.310 18.435 98.390 ;
      RECT 18.085 98.530 18.435 114.610 ;
      RECT 18.915 -16.150 19.265 -0.070 ;
      RECT 18.915 0.070 19.265 16.150 ;
      RECT 18.915 16.670 19.265 32.750 ;
      RECT 18.915 32.890 19.265 48.970 ;
      RECT 18.915 49.490 19.265 65.570 ;
      RECT 18.915 65.710 19.265 81.790 ;
      RECT 18.915 82.310 19.265 98.390 ;
      RECT 18.915 98.530 19.265 114.610 ;
      RECT 19.745 -16.150 20.095 -0.070 ;
      RECT 19.745 0.070 20.095 16.150 ;
      RECT 19.745 16.670 20.095 32.750 ;
      RECT 19.745 32.890 20.095 48.970 ;
      RECT 19.745 49.490 20.095 65.570 ;
      RECT 19.745 65.710 20.095 81.790 ;
      RECT 19.745 82.310 20.095 98.390 ;
      RECT 19.745 98.530 20.095 114.610 ;
      RECT 20.575 -16.150 20.925 -0.070 ;
      RECT 20.575 0.070 20.925 16.150 ;
      RECT 20.575 16.670 20.925 32.750 ;
      RECT 20.575 32.890 20.925 48.970 ;
      RECT 20.575 49.490 20.925 65.570 ;
      RECT 20.575 65.710 20.925 81.790 ;
      RECT 20.575 82.310 20.925 98.390 ;
      RECT 20.575 98.530 20.925 114.610 ;
      RECT 21.405 -16.150 21.755 -0.070 ;
      RECT 21.405 0.070 21.755 16.150 ;
      RECT 21.405 16.670 21.755 32.750 ;
      RECT 21.405 32.890 21.755 48.970 ;
      RECT 21.405 49.490 21.755 65.570 ;
      RECT 21.405 65.710 21.755 81.790 ;
      RECT 21.405 82.310 21.755 98.390 ;
      RECT 21.405 98.530 21.755 114.610 ;
      RECT 22.235 -16.150 22.585 -0.070 ;
      RECT 22.235 0.070 22.585 16.150 ;
      RECT 22.235 16.670 22.585 32.750 ;
      RECT 22.235 32.890 22.585 48.970 ;
      RECT 22.235 49.490 22.585 65.570 ;
      RECT 22.235 65.710 22.585 81.790 ;
      RECT 22.235 82.310 22.585 98.390 ;
      RECT 22.235 98.530 22.585 114.610 ;
      RECT 23.065 -16.150 23.415 -0.070 ;
      RECT 23.065 0.070 23.415 16.150 ;
      RECT 23.065 16.670 23.415 32.750 ;
      RECT 23.065 32.890 23.415 48.970 ;
      RECT 23.065 49.490 23.415 65.570 ;
      RECT 23.065 65.710 23.415 81.790 ;
      RECT 23.065 82.310 23.415 98.390 ;
      RECT 23.065 98.530 23.415 114.610 ;
      RECT 23.895 -16.150 24.245 -0.070 ;
      RECT 23.895 0.070 24.245 16.150 ;
      RECT 23.895 16.670 24.245 32.750 ;
      RECT 23.895 32.890 24.245 48.970 ;
      RECT 23.895 49.490 24.245 65.570 ;
      RECT 23.895 65.710 24.245 81.790 ;
      RECT 23.895 82.310 24.245 98.390 ;
      RECT 23.895 98.530 24.245 114.610 ;
      RECT 24.725 -16.150 25.075 -0.070 ;
      RECT 24.725 0.070 25.075 16.150 ;
      RECT 24.725 16.670 25.075 32.750 ;
      RECT 24.725 32.890 25.075 48.970 ;
      RECT 24.725 49.490 25.075 65.570 ;
      RECT 24.725 65.710 25.075 81.790 ;
      RECT 24.725 82.310 25.075 98.390 ;
      RECT 24.725 98.530 25.075 114.610 ;
      RECT 25.555 -16.150 25.905 -0.070 ;
      RECT 25.555 0.070 25.905 16.150 ;
      RECT 25.555 16.670 25.905 32.750 ;
      RECT 25.555 32.890 25.905 48.970 ;
      RECT 25.555 49.490 25.905 65.570 ;
      RECT 25.555 65.710 25.905 81.790 ;
      RECT 25.555 82.310 25.905 98.390 ;
      RECT 25.555 98.530 25.905 114.610 ;
      RECT 26.385 -16.150 26.735 -0.070 ;
      RECT 26.385 0.070 26.735 16.150 ;
      RECT 26.385 16.670 26.735 32.750 ;
      RECT 26.385 32.890 26.735 48.970 ;
      RECT 26.385 49.490 26.735 65.570 ;
      RECT 26.385 65.710 26.735 81.790 ;
      RECT 26.385 82.310 26.735 98.390 ;
      RECT 26.385 98.530 26.735 114.610 ;
      RECT 27.700 -17.135 28.200 115.595 ;
    LAYER met2 ;
      RECT -6.240 48.650 13.455 48.970 ;
      RECT -6.240 80.550 13.455 80.870 ;
      RECT -6.240 81.010 6.815 81.330 ;
      RECT -6.240 81.470 1.005 81.790 ;
      RECT -5.540 16.670 13.455 16.990 ;
      RECT -5.540 49.490 13.455 49.810 ;
      RECT -4.240 17.130 1.005 17.450 ;
      RECT -4.240 49.950 25.905 50.270 ;
      RECT -2.940 17.590 7.645 17.910 ;
      RECT -2.940 50.410 19.265 50.730 ;
      RECT -1.640 -16.150 26.735 -15.830 ;
      RECT -1.640 15.830 26.735 16.150 ;
      RECT -1.640 18.050 26.735 18.370 ;
      RECT -1.640 48.190 26.735 48.510 ;
      RECT -1.640 50.870 26.735 51.190 ;
      RECT -1.640 80.090 26.735 80.410 ;
      RECT -1.640 82.310 26.735 82.630 ;
      RECT -1.640 114.290 26.735 114.610 ;
      RECT 0.655 47.730 1.835 48.050 ;
      RECT 0.655 51.330 1.835 51.650 ;
      RECT 1.485 17.130 2.665 17.450 ;
      RECT 1.485 81.470 2.665 81.790 ;
      RECT 2.315 47.730 3.495 48.050 ;
      RECT 2.315 51.330 3.495 51.650 ;
      RECT 3.145 17.130 4.325 17.450 ;
      RECT 3.145 81.470 4.325 81.790 ;
      RECT 3.975 47.730 5.155 48.050 ;
      RECT 3.975 51.330 5.155 51.650 ;
      RECT 4.805 17.130 5.985 17.450 ;
      RECT 4.805 81.470 5.985 81.790 ;
      RECT 5.635 47.730 6.815 48.050 ;
      RECT 5.635 51.330 20.095 51.650 ;
      RECT 6.465 17.130 20.925 17.450 ;
      RECT 6.465 51.790 7.645 52.110 ;
      RECT 7.295 47.730 8.475 48.050 ;
      RECT 7.295 81.470 8.475 81.790 ;
      RECT 8.125 17.590 9.305 17.910 ;
      RECT 8.125 51.790 9.305 52.110 ;
      RECT 8.955 47.730 10.135 48.050 ;
      RECT 8.955 81.470 10.135 81.790 ;
      RECT 9.785 17.590 10.965 17.910 ;
      RECT 9.785 51.790 10.965 52.110 ;
      RECT 10.615 47.730 11.795 48.050 ;
      RECT 10.615 81.470 11.795 81.790 ;
      RECT 11.445 17.590 12.625 17.910 ;
      RECT 11.445 51.790 12.625 52.110 ;
      RECT 12.275 47.730 14.285 48.050 ;
      RECT 12.275 81.470 14.285 81.790 ;
      RECT 13.935 16.670 15.115 16.990 ;
      RECT 13.935 49.490 15.115 49.810 ;
      RECT 14.765 48.650 15.945 48.970 ;
      RECT 14.765 81.470 15.945 81.790 ;
      RECT 15.595 16.670 16.775 16.990 ;
      RECT 15.595 49.490 16.775 49.810 ;
      RECT 16.425 48.650 17.605 48.970 ;
      RECT 16.425 81.470 17.605 81.790 ;
      RECT 17.255 16.670 18.435 16.990 ;
      RECT 17.255 49.490 18.435 49.810 ;
      RECT 18.085 48.650 19.265 48.970 ;
      RECT 18.085 81.470 19.265 81.790 ;
      RECT 18.915 16.670 20.095 16.990 ;
      RECT 19.745 81.470 20.925 81.790 ;
      RECT 20.575 48.650 21.755 48.970 ;
      RECT 20.575 49.490 21.755 49.810 ;
      RECT 21.405 16.670 22.585 16.990 ;
      RECT 21.405 81.470 22.585 81.790 ;
      RECT 22.235 48.650 23.415 48.970 ;
      RECT 22.235 49.490 23.415 49.810 ;
      RECT 23.065 16.670 24.245 16.990 ;
      RECT 23.065 81.470 24.245 81.790 ;
      RECT 23.895 48.650 25.075 48.970 ;
      RECT 23.895 49.490 25.075 49.810 ;
      RECT 24.725 16.670 25.905 16.990 ;
      RECT 24.725 81.470 25.905 81.790 ;
    LAYER met3 ;
      RECT -5.540 16.665 -4.940 49.815 ;
      RECT -4.240 17.125 -3.640 50.275 ;
      RECT -2.940 17.585 -2.340 50.735 ;
  END
END bg_rbias

END LIBRARY
