VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO res_ratio
  CLASS BLOCK ;
  FOREIGN res_ratio ;
  ORIGIN 3.970 13.470 ;
  SIZE 30.075 BY 76.300 ;
  PIN RA1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -3.970 35.980 -3.370 36.300 ;
    END
  END RA1
  PIN RA2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -3.970 35.520 -3.370 35.840 ;
    END
  END RA2
  PIN RB1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -3.970 36.440 -3.370 36.760 ;
    END
  END RB1
  PIN RB2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -3.970 35.060 -3.370 35.380 ;
    END
  END RB2
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 10.655 62.205 12.655 62.705 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -2.670 -13.345 25.980 -12.845 ;
      RECT -2.670 -12.845 -2.170 62.205 ;
      RECT -2.670 62.205 25.980 62.705 ;
      RECT -1.425 -12.080 1.425 -9.920 ;
      RECT -1.425 9.920 1.425 12.080 ;
      RECT -1.425 12.600 1.425 14.760 ;
      RECT -1.425 34.600 1.425 36.760 ;
      RECT -1.425 37.280 1.425 39.440 ;
      RECT -1.425 59.280 1.425 61.440 ;
      RECT 1.905 -12.080 4.755 -9.920 ;
      RECT 1.905 9.920 4.755 12.080 ;
      RECT 1.905 12.600 4.755 14.760 ;
      RECT 1.905 34.600 4.755 36.760 ;
      RECT 1.905 37.280 4.755 39.440 ;
      RECT 1.905 59.280 4.755 61.440 ;
      RECT 5.235 -12.080 8.085 -9.920 ;
      RECT 5.235 9.920 8.085 12.080 ;
      RECT 5.235 12.600 8.085 14.760 ;
      RECT 5.235 34.600 8.085 36.760 ;
      RECT 5.235 37.280 8.085 39.440 ;
      RECT 5.235 59.280 8.085 61.440 ;
      RECT 8.565 -12.080 11.415 -9.920 ;
      RECT 8.565 9.920 11.415 12.080 ;
      RECT 8.565 12.600 11.415 14.760 ;
      RECT 8.565 34.600 11.415 36.760 ;
      RECT 8.565 37.280 11.415 39.440 ;
      RECT 8.565 59.280 11.415 61.440 ;
      RECT 11.895 -12.080 14.745 -9.920 ;
      RECT 11.895 9.920 14.745 12.080 ;
      RECT 11.895 12.600 14.745 14.760 ;
      RECT 11.895 34.600 14.745 36.760 ;
      RECT 11.895 37.280 14.745 39.440 ;
      RECT 11.895 59.280 14.745 61.440 ;
      RECT 15.225 -12.080 18.075 -9.920 ;
      RECT 15.225 9.920 18.075 12.080 ;
      RECT 15.225 12.600 18.075 14.760 ;
      RECT 15.225 34.600 18.075 36.760 ;
      RECT 15.225 37.280 18.075 39.440 ;
      RECT 15.225 59.280 18.075 61.440 ;
      RECT 18.555 -12.080 21.405 -9.920 ;
      RECT 18.555 9.920 21.405 12.080 ;
      RECT 18.555 12.600 21.405 14.760 ;
      RECT 18.555 34.600 21.405 36.760 ;
      RECT 18.555 37.280 21.405 39.440 ;
      RECT 18.555 59.280 21.405 61.440 ;
      RECT 21.885 -12.080 24.735 -9.920 ;
      RECT 21.885 9.920 24.735 12.080 ;
      RECT 21.885 12.600 24.735 14.760 ;
      RECT 21.885 34.600 24.735 36.760 ;
      RECT 21.885 37.280 24.735 39.440 ;
      RECT 21.885 59.280 24.735 61.440 ;
      RECT 25.480 -12.845 25.980 62.205 ;
    LAYER met1 ;
      RECT -2.670 -13.345 25.980 -12.845 ;
      RECT -2.670 -12.845 -2.170 62.205 ;
      RECT -2.670 62.205 10.655 62.705 ;
      RECT -1.425 -12.080 1.425 -0.070 ;
      RECT -1.425 0.070 1.425 12.080 ;
      RECT -1.425 12.600 1.425 24.610 ;
      RECT -1.425 24.750 1.425 36.760 ;
      RECT -1.425 37.280 1.425 49.290 ;
      RECT -1.425 49.430 1.425 61.440 ;
      RECT 1.905 -12.080 4.755 -0.070 ;
      RECT 1.905 0.070 4.755 12.080 ;
      RECT 1.905 12.600 4.755 24.610 ;
      RECT 1.905 24.750 4.755 36.760 ;
      RECT 1.905 37.280 4.755 49.290 ;
      RECT 1.905 49.430 4.755 61.440 ;
      RECT 5.235 -12.080 8.085 -0.070 ;
      RECT 5.235 0.070 8.085 12.080 ;
      RECT 5.235 12.600 8.085 24.610 ;
      RECT 5.235 24.750 8.085 36.760 ;
      RECT 5.235 37.280 8.085 49.290 ;
      RECT 5.235 49.430 8.085 61.440 ;
      RECT 8.565 -12.080 11.415 -0.070 ;
      RECT 8.565 0.070 11.415 12.080 ;
      RECT 8.565 12.600 11.415 24.610 ;
      RECT 8.565 24.750 11.415 36.760 ;
      RECT 8.565 37.280 11.415 49.290 ;
      RECT 8.565 49.430 11.415 61.440 ;
      RECT 11.895 -12.080 14.745 -0.070 ;
      RECT 11.895 0.070 14.745 12.080 ;
      RECT 11.895 12.600 14.745 24.610 ;
      RECT 11.895 24.750 14.745 36.760 ;
      RECT 11.895 37.280 14.745 49.290 ;
      RECT 11.895 49.430 14.745 61.440 ;
      RECT 12.655 62.205 25.980 62.705 ;
      RECT 15.225 -12.080 18.075 -0.070 ;
      RECT 15.225 0.070 18.075 12.080 ;
      RECT 15.225 12.600 18.075 24.610 ;
      RECT 15.225 24.750 18.075 36.760 ;
      RECT 15.225 37.280 18.075 49.290 ;
      RECT 15.225 49.430 18.075 61.440 ;
      RECT 18.555 -12.080 21.405 -0.070 ;
      RECT 18.555 0.070 21.405 12.080 ;
      RECT 18.555 12.600 21.405 24.610 ;
      RECT 18.555 24.750 21.405 36.760 ;
      RECT 18.555 37.280 21.405 49.290 ;
      RECT 18.555 49.430 21.405 61.440 ;
      RECT 21.885 -12.080 24.735 -0.070 ;
      RECT 21.885 0.070 24.735 12.080 ;
      RECT 21.885 12.600 24.735 24.610 ;
      RECT 21.885 24.750 24.735 36.760 ;
      RECT 21.885 37.280 24.735 49.290 ;
      RECT 21.885 49.430 24.735 61.440 ;
      RECT 25.480 -12.845 25.980 62.205 ;
    LAYER met2 ;
      RECT -3.370 35.060 21.405 35.380 ;
      RECT -3.370 35.520 18.075 35.840 ;
      RECT -3.370 35.980 8.085 36.300 ;
      RECT -3.370 36.440 4.755 36.760 ;
      RECT -2.670 -12.080 24.735 -11.760 ;
      RECT -2.670 11.760 24.735 12.080 ;
      RECT -2.670 12.600 24.735 12.920 ;
      RECT -2.670 34.600 24.735 34.920 ;
      RECT -2.670 37.280 24.735 37.600 ;
      RECT -2.670 61.120 24.735 61.440 ;
      RECT 1.905 13.060 11.415 13.380 ;
      RECT 5.235 13.520 18.075 13.840 ;
      RECT 8.565 36.440 14.745 36.760 ;
      RECT 11.895 13.060 21.405 13.380 ;
  END
END res_ratio

END LIBRARY
