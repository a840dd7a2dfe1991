VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO res_ratio
  CLASS BLOCK ;
  FOREIGN res_ratio ;
  ORIGIN 2.840 6.480 ;
  SIZE 14.210 BY 35.400 ;
  PIN RA1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -2.840 15.995 -2.240 16.195 ;
    END
  END RA1
  PIN RA2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -2.840 15.585 -2.240 15.785 ;
    END
  END RA2
  PIN RB1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -2.840 16.405 -2.240 16.605 ;
    END
  END RB1
  PIN RB2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -2.840 15.175 -2.240 15.375 ;
    END
  END RB2
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.900 28.390 5.900 28.890 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -1.540 -6.450 11.340 -5.950 ;
      RECT -1.540 -5.950 -1.040 28.390 ;
      RECT -1.540 28.390 3.900 28.890 ;
      RECT -0.480 -5.430 0.480 -0.110 ;
      RECT -0.480 0.110 0.480 5.430 ;
      RECT -0.480 5.790 0.480 11.110 ;
      RECT -0.480 11.330 0.480 16.650 ;
      RECT -0.480 17.010 0.480 22.330 ;
      RECT -0.480 22.550 0.480 27.870 ;
      RECT 0.920 -5.430 1.880 -0.110 ;
      RECT 0.920 0.110 1.880 5.430 ;
      RECT 0.920 5.790 1.880 11.110 ;
      RECT 0.920 11.330 1.880 16.650 ;
      RECT 0.920 17.010 1.880 22.330 ;
      RECT 0.920 22.550 1.880 27.870 ;
      RECT 2.320 -5.430 3.280 -0.110 ;
      RECT 2.320 0.110 3.280 5.430 ;
      RECT 2.320 5.790 3.280 11.110 ;
      RECT 2.320 11.330 3.280 16.650 ;
      RECT 2.320 17.010 3.280 22.330 ;
      RECT 2.320 22.550 3.280 27.870 ;
      RECT 3.720 -5.430 4.680 -0.110 ;
      RECT 3.720 0.110 4.680 5.430 ;
      RECT 3.720 5.790 4.680 11.110 ;
      RECT 3.720 11.330 4.680 16.650 ;
      RECT 3.720 17.010 4.680 22.330 ;
      RECT 3.720 22.550 4.680 27.870 ;
      RECT 5.120 -5.430 6.080 -0.110 ;
      RECT 5.120 0.110 6.080 5.430 ;
      RECT 5.120 5.790 6.080 11.110 ;
      RECT 5.120 11.330 6.080 16.650 ;
      RECT 5.120 17.010 6.080 22.330 ;
      RECT 5.120 22.550 6.080 27.870 ;
      RECT 5.900 28.390 11.340 28.890 ;
      RECT 6.520 -5.430 7.480 -0.110 ;
      RECT 6.520 0.110 7.480 5.430 ;
      RECT 6.520 5.790 7.480 11.110 ;
      RECT 6.520 11.330 7.480 16.650 ;
      RECT 6.520 17.010 7.480 22.330 ;
      RECT 6.520 22.550 7.480 27.870 ;
      RECT 7.920 -5.430 8.880 -0.110 ;
      RECT 7.920 0.110 8.880 5.430 ;
      RECT 7.920 5.790 8.880 11.110 ;
      RECT 7.920 11.330 8.880 16.650 ;
      RECT 7.920 17.010 8.880 22.330 ;
      RECT 7.920 22.550 8.880 27.870 ;
      RECT 9.320 -5.430 10.280 -0.110 ;
      RECT 9.320 0.110 10.280 5.430 ;
      RECT 9.320 5.790 10.280 11.110 ;
      RECT 9.320 11.330 10.280 16.650 ;
      RECT 9.320 17.010 10.280 22.330 ;
      RECT 9.320 22.550 10.280 27.870 ;
      RECT 10.840 -5.950 11.340 28.390 ;
    LAYER Metal2 ;
      RECT -2.240 15.175 8.880 15.375 ;
      RECT -2.240 15.585 7.480 15.785 ;
      RECT -2.240 15.995 3.280 16.195 ;
      RECT -2.240 16.405 1.880 16.605 ;
      RECT -1.540 -5.385 10.280 -5.185 ;
      RECT -1.540 5.185 10.280 5.385 ;
      RECT -1.540 5.835 10.280 6.035 ;
      RECT -1.540 14.765 10.280 14.965 ;
      RECT -1.540 17.055 10.280 17.255 ;
      RECT -1.540 27.625 10.280 27.825 ;
      RECT 0.920 6.245 4.680 6.445 ;
      RECT 2.320 6.655 7.480 6.855 ;
      RECT 3.720 16.405 6.080 16.605 ;
      RECT 5.120 6.245 8.880 6.445 ;
  END
END res_ratio

END LIBRARY
