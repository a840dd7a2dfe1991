VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO npn_1x8
  CLASS BLOCK ;
  FOREIGN npn_1x8 ;
  ORIGIN 9.060 4.095 ;
  SIZE 36.150 BY 33.030 ;
  PIN E1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -9.060 11.395 -8.460 11.635 ;
    END
  END E1
  PIN E8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -5.160 17.270 -4.560 17.870 ;
    END
  END E8
  PIN B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -6.460 16.775 -5.860 17.375 ;
    END
  END B
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT -7.760 19.175 -7.160 19.775 ;
    END
  END C
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.600 28.405 12.600 28.905 ;
    END
  END S
  OBS
    LAYER Metal1 ;
      RECT -3.860 -4.065 27.060 -2.855 ;
      RECT -3.860 -2.855 -2.650 2.645 ;
      RECT -3.860 2.645 25.850 3.565 ;
      RECT -3.860 3.565 -2.650 8.855 ;
      RECT -3.860 8.855 25.850 9.775 ;
      RECT -3.860 9.775 -2.650 15.065 ;
      RECT -3.860 15.065 25.850 15.985 ;
      RECT -3.860 15.985 -2.650 21.275 ;
      RECT -3.860 21.275 25.850 22.195 ;
      RECT -3.860 22.195 -2.650 27.695 ;
      RECT -3.860 27.695 12.600 28.405 ;
      RECT -3.860 28.405 10.600 28.905 ;
      RECT -1.500 0.200 -0.350 0.500 ;
      RECT -1.500 0.500 -1.200 1.800 ;
      RECT -1.500 6.410 -0.350 6.710 ;
      RECT -1.500 6.710 -1.200 8.010 ;
      RECT -1.500 12.620 -0.350 12.920 ;
      RECT -1.500 12.920 -1.200 14.220 ;
      RECT -1.500 18.830 -0.350 19.130 ;
      RECT -1.500 19.130 -1.200 20.430 ;
      RECT -1.500 25.040 -0.350 25.340 ;
      RECT -1.500 25.340 -1.200 26.640 ;
      RECT -0.975 -1.550 0.975 -1.245 ;
      RECT -0.975 4.660 0.975 4.965 ;
      RECT -0.975 10.870 0.975 11.175 ;
      RECT -0.975 17.080 0.975 17.385 ;
      RECT -0.975 23.290 0.975 23.595 ;
      RECT -0.925 0.785 0.925 1.150 ;
      RECT -0.925 6.995 0.925 7.360 ;
      RECT -0.925 13.205 0.925 13.570 ;
      RECT -0.925 19.415 0.925 19.780 ;
      RECT -0.925 25.625 0.925 25.990 ;
      RECT -0.350 -1.055 0.350 -0.380 ;
      RECT -0.350 -0.380 2.440 -0.080 ;
      RECT -0.350 -0.080 0.350 0.595 ;
      RECT -0.350 5.155 0.350 5.830 ;
      RECT -0.350 5.830 2.440 6.130 ;
      RECT -0.350 6.130 0.350 6.805 ;
      RECT -0.350 11.365 0.350 12.040 ;
      RECT -0.350 12.040 2.440 12.340 ;
      RECT -0.350 12.340 0.350 13.015 ;
      RECT -0.350 17.575 0.350 18.250 ;
      RECT -0.350 18.250 2.440 18.550 ;
      RECT -0.350 18.550 0.350 19.225 ;
      RECT -0.350 23.785 0.350 24.460 ;
      RECT -0.350 24.460 2.440 24.760 ;
      RECT -0.350 24.760 0.350 25.435 ;
      RECT -0.150 -2.855 0.150 -1.550 ;
      RECT -0.150 1.150 0.150 2.645 ;
      RECT -0.150 3.565 0.150 4.660 ;
      RECT -0.150 7.360 0.150 8.855 ;
      RECT -0.150 9.775 0.150 10.870 ;
      RECT -0.150 13.570 0.150 15.065 ;
      RECT -0.150 15.985 0.150 17.080 ;
      RECT -0.150 19.780 0.150 21.275 ;
      RECT -0.150 22.195 0.150 23.290 ;
      RECT -0.150 25.990 0.150 27.695 ;
      RECT 2.440 -2.855 3.360 2.645 ;
      RECT 2.440 3.565 3.360 8.855 ;
      RECT 2.440 9.775 3.360 15.065 ;
      RECT 2.440 15.985 3.360 21.275 ;
      RECT 2.440 22.195 3.360 27.695 ;
      RECT 4.300 0.200 5.450 0.500 ;
      RECT 4.300 0.500 4.600 1.800 ;
      RECT 4.300 6.410 5.450 6.710 ;
      RECT 4.300 6.710 4.600 8.010 ;
      RECT 4.300 12.620 5.450 12.920 ;
      RECT 4.300 12.920 4.600 14.220 ;
      RECT 4.300 18.830 5.450 19.130 ;
      RECT 4.300 19.130 4.600 20.430 ;
      RECT 4.300 25.040 5.450 25.340 ;
      RECT 4.300 25.340 4.600 26.640 ;
      RECT 4.825 -1.550 6.775 -1.245 ;
      RECT 4.825 4.660 6.775 4.965 ;
      RECT 4.825 10.870 6.775 11.175 ;
      RECT 4.825 17.080 6.775 17.385 ;
      RECT 4.825 23.290 6.775 23.595 ;
      RECT 4.875 0.785 6.725 1.150 ;
      RECT 4.875 6.995 6.725 7.360 ;
      RECT 4.875 13.205 6.725 13.570 ;
      RECT 4.875 19.415 6.725 19.780 ;
      RECT 4.875 25.625 6.725 25.990 ;
      RECT 5.450 -1.055 6.150 -0.380 ;
      RECT 5.450 -0.380 8.240 -0.080 ;
      RECT 5.450 -0.080 6.150 0.595 ;
      RECT 5.450 5.155 6.150 6.805 ;
      RECT 5.450 11.365 6.150 13.015 ;
      RECT 5.450 17.575 6.150 19.225 ;
      RECT 5.450 23.785 6.150 24.460 ;
      RECT 5.450 24.460 8.240 24.760 ;
      RECT 5.450 24.760 6.150 25.435 ;
      RECT 5.650 -2.855 5.950 -1.550 ;
      RECT 5.650 1.150 5.950 2.645 ;
      RECT 5.650 22.195 5.950 23.290 ;
      RECT 5.650 25.990 5.950 27.695 ;
      RECT 8.240 -2.855 9.160 2.645 ;
      RECT 8.240 3.565 9.160 8.855 ;
      RECT 8.240 9.775 9.160 15.065 ;
      RECT 8.240 15.985 9.160 21.275 ;
      RECT 8.240 22.195 9.160 27.695 ;
      RECT 10.100 0.200 11.250 0.500 ;
      RECT 10.100 0.500 10.400 1.800 ;
      RECT 10.100 6.410 11.250 6.710 ;
      RECT 10.100 6.710 10.400 8.010 ;
      RECT 10.100 12.620 11.250 12.920 ;
      RECT 10.100 12.920 10.400 14.220 ;
      RECT 10.100 18.830 11.250 19.130 ;
      RECT 10.100 19.130 10.400 20.430 ;
      RECT 10.100 25.040 11.250 25.340 ;
      RECT 10.100 25.340 10.400 26.640 ;
      RECT 10.625 -1.550 12.575 -1.245 ;
      RECT 10.625 4.660 12.575 4.965 ;
      RECT 10.625 10.870 12.575 11.175 ;
      RECT 10.625 17.080 12.575 17.385 ;
      RECT 10.625 23.290 12.575 23.595 ;
      RECT 10.675 0.785 12.525 1.150 ;
      RECT 10.675 6.995 12.525 7.360 ;
      RECT 10.675 13.205 12.525 13.570 ;
      RECT 10.675 19.415 12.525 19.780 ;
      RECT 10.675 25.625 12.525 25.990 ;
      RECT 11.250 -1.055 11.950 -0.380 ;
      RECT 11.250 -0.380 14.040 -0.080 ;
      RECT 11.250 -0.080 11.950 0.595 ;
      RECT 11.250 5.155 11.950 6.805 ;
      RECT 11.250 11.365 11.950 13.015 ;
      RECT 11.250 17.575 11.950 19.225 ;
      RECT 11.250 23.785 11.950 24.460 ;
      RECT 11.250 24.460 14.040 24.760 ;
      RECT 11.250 24.760 11.950 25.435 ;
      RECT 11.450 -2.855 11.750 -1.550 ;
      RECT 11.450 1.150 11.750 2.645 ;
      RECT 11.450 22.195 11.750 23.290 ;
      RECT 11.450 25.990 11.750 27.695 ;
      RECT 12.600 27.695 27.060 28.905 ;
      RECT 14.040 -2.855 14.960 2.645 ;
      RECT 14.040 3.565 14.960 8.855 ;
      RECT 14.040 9.775 14.960 15.065 ;
      RECT 14.040 15.985 14.960 21.275 ;
      RECT 14.040 22.195 14.960 27.695 ;
      RECT 15.900 0.200 17.050 0.500 ;
      RECT 15.900 0.500 16.200 1.800 ;
      RECT 15.900 6.410 17.050 6.710 ;
      RECT 15.900 6.710 16.200 8.010 ;
      RECT 15.900 12.620 17.050 12.920 ;
      RECT 15.900 12.920 16.200 14.220 ;
      RECT 15.900 18.830 17.050 19.130 ;
      RECT 15.900 19.130 16.200 20.430 ;
      RECT 15.900 25.040 17.050 25.340 ;
      RECT 15.900 25.340 16.200 26.640 ;
      RECT 16.425 -1.550 18.375 -1.245 ;
      RECT 16.425 4.660 18.375 4.965 ;
      RECT 16.425 10.870 18.375 11.175 ;
      RECT 16.425 17.080 18.375 17.385 ;
      RECT 16.425 23.290 18.375 23.595 ;
      RECT 16.475 0.785 18.325 1.150 ;
      RECT 16.475 6.995 18.325 7.360 ;
      RECT 16.475 13.205 18.325 13.570 ;
      RECT 16.475 19.415 18.325 19.780 ;
      RECT 16.475 25.625 18.325 25.990 ;
      RECT 17.050 -1.055 17.750 -0.380 ;
      RECT 17.050 -0.380 19.840 -0.080 ;
      RECT 17.050 -0.080 17.750 0.595 ;
      RECT 17.050 5.155 17.750 6.805 ;
      RECT 17.050 11.365 17.750 13.015 ;
      RECT 17.050 17.575 17.750 19.225 ;
      RECT 17.050 23.785 17.750 24.460 ;
      RECT 17.050 24.460 19.840 24.760 ;
      RECT 17.050 24.760 17.750 25.435 ;
      RECT 17.250 -2.855 17.550 -1.550 ;
      RECT 17.250 1.150 17.550 2.645 ;
      RECT 17.250 22.195 17.550 23.290 ;
      RECT 17.250 25.990 17.550 27.695 ;
      RECT 19.840 -2.855 20.760 2.645 ;
      RECT 19.840 3.565 20.760 8.855 ;
      RECT 19.840 9.775 20.760 15.065 ;
      RECT 19.840 15.985 20.760 21.275 ;
      RECT 19.840 22.195 20.760 27.695 ;
      RECT 21.700 0.200 22.850 0.500 ;
      RECT 21.700 0.500 22.000 1.800 ;
      RECT 21.700 6.410 22.850 6.710 ;
      RECT 21.700 6.710 22.000 8.010 ;
      RECT 21.700 12.620 22.850 12.920 ;
      RECT 21.700 12.920 22.000 14.220 ;
      RECT 21.700 18.830 22.850 19.130 ;
      RECT 21.700 19.130 22.000 20.430 ;
      RECT 21.700 25.040 22.850 25.340 ;
      RECT 21.700 25.340 22.000 26.640 ;
      RECT 22.225 -1.550 24.175 -1.245 ;
      RECT 22.225 4.660 24.175 4.965 ;
      RECT 22.225 10.870 24.175 11.175 ;
      RECT 22.225 17.080 24.175 17.385 ;
      RECT 22.225 23.290 24.175 23.595 ;
      RECT 22.275 0.785 24.125 1.150 ;
      RECT 22.275 6.995 24.125 7.360 ;
      RECT 22.275 13.205 24.125 13.570 ;
      RECT 22.275 19.415 24.125 19.780 ;
      RECT 22.275 25.625 24.125 25.990 ;
      RECT 22.850 -1.055 23.550 -0.380 ;
      RECT 22.850 -0.380 25.850 -0.080 ;
      RECT 22.850 -0.080 23.550 0.595 ;
      RECT 22.850 5.155 23.550 5.830 ;
      RECT 22.850 5.830 25.850 6.130 ;
      RECT 22.850 6.130 23.550 6.805 ;
      RECT 22.850 11.365 23.550 12.040 ;
      RECT 22.850 12.040 25.850 12.340 ;
      RECT 22.850 12.340 23.550 13.015 ;
      RECT 22.850 17.575 23.550 18.250 ;
      RECT 22.850 18.250 25.850 18.550 ;
      RECT 22.850 18.550 23.550 19.225 ;
      RECT 22.850 23.785 23.550 24.460 ;
      RECT 22.850 24.460 25.850 24.760 ;
      RECT 22.850 24.760 23.550 25.435 ;
      RECT 23.050 -2.855 23.350 -1.550 ;
      RECT 23.050 1.150 23.350 2.645 ;
      RECT 23.050 3.565 23.350 4.660 ;
      RECT 23.050 7.360 23.350 8.855 ;
      RECT 23.050 9.775 23.350 10.870 ;
      RECT 23.050 13.570 23.350 15.065 ;
      RECT 23.050 15.985 23.350 17.080 ;
      RECT 23.050 19.780 23.350 21.275 ;
      RECT 23.050 22.195 23.350 23.290 ;
      RECT 23.050 25.990 23.350 27.695 ;
      RECT 25.850 -2.855 27.060 27.695 ;
    LAYER Metal2 ;
      RECT -8.460 11.395 11.950 11.635 ;
      RECT -7.760 7.090 18.325 7.330 ;
      RECT -7.760 13.300 18.325 13.540 ;
      RECT -7.760 19.510 18.325 19.750 ;
      RECT -6.460 4.690 18.375 4.930 ;
      RECT -6.460 10.900 18.375 11.140 ;
      RECT -6.460 17.110 18.375 17.350 ;
      RECT -5.160 5.185 17.750 5.425 ;
      RECT -5.160 11.845 17.750 12.085 ;
      RECT -5.160 17.605 17.750 17.845 ;
      RECT -1.600 1.450 -1.100 1.750 ;
      RECT -1.600 7.660 -1.100 7.960 ;
      RECT -1.600 13.870 -1.100 14.170 ;
      RECT -1.600 20.080 -1.100 20.380 ;
      RECT -1.600 26.290 -1.100 26.590 ;
      RECT 4.200 1.450 4.700 1.750 ;
      RECT 4.200 7.660 4.700 7.960 ;
      RECT 4.200 13.870 4.700 14.170 ;
      RECT 4.200 20.080 4.700 20.380 ;
      RECT 4.200 26.290 4.700 26.590 ;
      RECT 10.000 1.450 10.500 1.750 ;
      RECT 10.000 7.660 10.500 7.960 ;
      RECT 10.000 13.870 10.500 14.170 ;
      RECT 10.000 20.080 10.500 20.380 ;
      RECT 10.000 26.290 10.500 26.590 ;
      RECT 15.800 1.450 16.300 1.750 ;
      RECT 15.800 7.660 16.300 7.960 ;
      RECT 15.800 13.870 16.300 14.170 ;
      RECT 15.800 20.080 16.300 20.380 ;
      RECT 15.800 26.290 16.300 26.590 ;
      RECT 21.600 1.450 22.100 1.750 ;
      RECT 21.600 7.660 22.100 7.960 ;
      RECT 21.600 13.870 22.100 14.170 ;
      RECT 21.600 20.080 22.100 20.380 ;
      RECT 21.600 26.290 22.100 26.590 ;
    LAYER Metal3 ;
      RECT -7.760 7.065 -7.160 19.175 ;
      RECT -6.460 4.665 -5.860 16.775 ;
      RECT -5.160 5.160 -4.560 17.270 ;
  END
END npn_1x8

END LIBRARY
