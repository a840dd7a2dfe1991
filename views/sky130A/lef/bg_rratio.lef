VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bg_rratio
  CLASS BLOCK ;
  FOREIGN bg_rratio ;
  ORIGIN 29.970 10.255 ;
  SIZE 99.365 BY 203.010 ;
  PIN R1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -29.970 172.795 -29.370 173.115 ;
    END
  END R1
  PIN R2A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -29.970 136.295 -29.370 136.615 ;
    END
  END R2A
  PIN R2B
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -29.970 63.295 -29.370 63.615 ;
    END
  END R2B
  PIN ROUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -29.970 172.335 -29.370 172.655 ;
    END
  END ROUT
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 32.300 192.130 34.300 192.630 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -2.670 -10.130 69.270 -9.630 ;
      RECT -2.670 -9.630 -2.170 192.130 ;
      RECT -2.670 192.130 69.270 192.630 ;
      RECT -1.425 -8.865 1.425 -6.705 ;
      RECT -1.425 6.705 1.425 8.865 ;
      RECT -1.425 9.385 1.425 11.545 ;
      RECT -1.425 24.955 1.425 27.115 ;
      RECT -1.425 27.635 1.425 29.795 ;
      RECT -1.425 43.205 1.425 45.365 ;
      RECT -1.425 45.885 1.425 48.045 ;
      RECT -1.425 61.455 1.425 63.615 ;
      RECT -1.425 64.135 1.425 66.295 ;
      RECT -1.425 79.705 1.425 81.865 ;
      RECT -1.425 82.385 1.425 84.545 ;
      RECT -1.425 97.955 1.425 100.115 ;
      RECT -1.425 100.635 1.425 102.795 ;
      RECT -1.425 116.205 1.425 118.365 ;
      RECT -1.425 118.885 1.425 121.045 ;
      RECT -1.425 134.455 1.425 136.615 ;
      RECT -1.425 137.135 1.425 139.295 ;
      RECT -1.425 152.705 1.425 154.865 ;
      RECT -1.425 155.385 1.425 157.545 ;
      RECT -1.425 170.955 1.425 173.115 ;
      RECT -1.425 173.635 1.425 175.795 ;
      RECT -1.425 189.205 1.425 191.365 ;
      RECT 1.905 -8.865 4.755 -6.705 ;
      RECT 1.905 6.705 4.755 8.865 ;
      RECT 1.905 9.385 4.755 11.545 ;
      RECT 1.905 24.955 4.755 27.115 ;
      RECT 1.905 27.635 4.755 29.795 ;
      RECT 1.905 43.205 4.755 45.365 ;
      RECT 1.905 45.885 4.755 48.045 ;
      RECT 1.905 61.455 4.755 63.615 ;
      RECT 1.905 64.135 4.755 66.295 ;
      RECT 1.905 79.705 4.755 81.865 ;
      RECT 1.905 82.385 4.755 84.545 ;
      RECT 1.905 97.955 4.755 100.115 ;
      RECT 1.905 100.635 4.755 102.795 ;
      RECT 1.905 116.205 4.755 118.365 ;
      RECT 1.905 118.885 4.755 121.045 ;
      RECT 1.905 134.455 4.755 136.615 ;
      RECT 1.905 137.135 4.755 139.295 ;
      RECT 1.905 152.705 4.755 154.865 ;
      RECT 1.905 155.385 4.755 157.545 ;
      RECT 1.905 170.955 4.755 173.115 ;
      RECT 1.905 173.635 4.755 175.795 ;
      RECT 1.905 189.205 4.755 191.365 ;
      RECT 5.235 -8.865 8.085 -6.705 ;
      RECT 5.235 6.705 8.085 8.865 ;
      RECT 5.235 9.385 8.085 11.545 ;
      RECT 5.235 24.955 8.085 27.115 ;
      RECT 5.235 27.635 8.085 29.795 ;
      RECT 5.235 43.205 8.085 45.365 ;
      RECT 5.235 45.885 8.085 48.045 ;
      RECT 5.235 61.455 8.085 63.615 ;
      RECT 5.235 64.135 8.085 66.295 ;
      RECT 5.235 79.705 8.085 81.865 ;
      RECT 5.235 82.385 8.085 84.545 ;
      RECT 5.235 97.955 8.085 100.115 ;
      RECT 5.235 100.635 8.085 102.795 ;
      RECT 5.235 116.205 8.085 118.365 ;
      RECT 5.235 118.885 8.085 121.045 ;
      RECT 5.235 134.455 8.085 136.615 ;
      RECT 5.235 137.135 8.085 139.295 ;
      RECT 5.235 152.705 8.085 154.865 ;
      RECT 5.235 155.385 8.085 157.545 ;
      RECT 5.235 170.955 8.085 173.115 ;
      RECT 5.235 173.635 8.085 175.795 ;
      RECT 5.235 189.205 8.085 191.365 ;
      RECT 8.565 -8.865 11.415 -6.705 ;
      RECT 8.565 6.705 11.415 8.865 ;
      RECT 8.565 9.385 11.415 11.545 ;
      RECT 8.565 24.955 11.415 27.115 ;
      RECT 8.565 27.635 11.415 29.795 ;
      RECT 8.565 43.205 11.415 45.365 ;
      RECT 8.565 45.885 11.415 48.045 ;
      RECT 8.565 61.455 11.415 63.615 ;
      RECT 8.565 64.135 11.415 66.295 ;
      RECT 8.565 79.705 11.415 81.865 ;
      RECT 8.565 82.385 11.415 84.545 ;
      RECT 8.565 97.955 11.415 100.115 ;
      RECT 8.565 100.635 11.415 102.795 ;
      RECT 8.565 116.205 11.415 118.365 ;
      RECT 8.565 118.885 11.415 121.045 ;
      RECT 8.565 134.455 11.415 136.615 ;
      RECT 8.565 137.135 11.415 139.295 ;
      RECT 8.565 152.705 11.415 154.865 ;
      RECT 8.565 155.385 11.415 157.545 ;
      RECT 8.565 170.955 11.415 173.115 ;
      RECT 8.565 173.635 11.415 175.795 ;
      RECT 8.565 189.205 11.415 191.365 ;
      RECT 11.895 -8.865 14.745 -6.705 ;
      RECT 11.895 6.705 14.745 8.865 ;
      RECT 11.895 9.385 14.745 11.545 ;
      RECT 11.895 24.955 14.745 27.115 ;
      RECT 11.895 27.635 14.745 29.795 ;
      RECT 11.895 43.205 14.745 45.365 ;
      RECT 11.895 45.885 14.745 48.045 ;
      RECT 11.895 61.455 14.745 63.615 ;
      RECT 11.895 64.135 14.745 66.295 ;
      RECT 11.895 79.705 14.745 81.865 ;
      RECT 11.895 82.385 14.745 84.545 ;
      RECT 11.895 97.955 14.745 100.115 ;
      RECT 11.895 100.635 14.745 102.795 ;
      RECT 11.895 116.205 14.745 118.365 ;
      RECT 11.895 118.885 14.745 121.045 ;
      RECT 11.895 134.455 14.745 136.615 ;
      RECT 11.895 137.135 14.745 139.295 ;
      RECT 11.895 152.705 14.745 154.865 ;
      RECT 11.895 155.385 14.745 157.545 ;
      RECT 11.895 170.955 14.745 173.115 ;
      RECT 11.895 173.635 14.745 175.795 ;
      RECT 11.895 189.205 14.745 191.365 ;
      RECT 15.225 -8.865 18.075 -6.705 ;
      RECT 15.225 6.705 18.075 8.865 ;
      RECT 15.225 9.385 18.075 11.545 ;
      RECT 15.225 24.955 18.075 27.115 ;
      RECT 15.225 27.635 18.075 29.795 ;
      RECT 15.225 43.205 18.075 45.365 ;
      RECT 15.225 45.885 18.075 48.045 ;
      RECT 15.225 61.455 18.075 63.615 ;
      RECT 15.225 64.135 18.075 66.295 ;
      RECT 15.225 79.705 18.075 81.865 ;
      RECT 15.225 82.385 18.075 84.545 ;
      RECT 15.225 97.955 18.075 100.115 ;
      RECT 15.225 100.635 18.075 102.795 ;
      RECT 15.225 116.205 18.075 118.365 ;
      RECT 15.225 118.885 18.075 121.045 ;
      RECT 15.225 134.455 18.075 136.615 ;
      RECT 15.225 137.135 18.075 139.295 ;
      RECT 15.225 152.705 18.075 154.865 ;
      RECT 15.225 155.385 18.075 157.545 ;
      RECT 15.225 170.955 18.075 173.115 ;
      RECT 15.225 173.635 18.075 175.795 ;
      RECT 15.225 189.205 18.075 191.365 ;
      RECT 18.555 -8.865 21.405 -6.705 ;
      RECT 18.555 6.705 21.405 8.865 ;
      RECT 18.555 9.385 21.405 11.545 ;
      RECT 18.555 24.955 21.405 27.115 ;
      RECT 18.555 27.635 21.405 29.795 ;
      RECT 18.555 43.205 21.405 45.365 ;
      RECT 18.555 45.885 21.405 48.045 ;
      RECT 18.555 61.455 21.405 63.615 ;
      RECT 18.555 64.135 21.405 66.295 ;
      RECT 18.555 79.705 21.405 81.865 ;
      RECT 18.555 82.385 21.405 84.545 ;
      RECT 18.555 97.955 21.405 100.115 ;
      RECT 18.555 100.635 21.405 102.795 ;
      RECT 18.555 116.205 21.405 118.365 ;
      RECT 18.555 118.885 21.405 121.045 ;
      RECT 18.555 134.455 21.405 136.615 ;
      RECT 18.555 137.135 21.405 139.295 ;
      RECT 18.555 152.705 21.405 154.865 ;
      RECT 18.555 155.385 21.405 157.545 ;
      RECT 18.555 170.955 21.405 173.115 ;
      RECT 18.555 173.635 21.405 175.795 ;
      RECT 18.555 189.205 21.405 191.365 ;
      RECT 21.885 -8.865 24.735 -6.705 ;
      RECT 21.885 6.705 24.735 8.865 ;
      RECT 21.885 9.385 24.735 11.545 ;
      RECT 21.885 24.955 24.735 27.115 ;
      RECT 21.885 27.635 24.735 29.795 ;
      RECT 21.885 43.205 24.735 45.365 ;
      RECT 21.885 45.885 24.735 48.045 ;
      RECT 21.885 61.455 24.735 63.615 ;
      RECT 21.885 64.135 24.735 66.295 ;
      RECT 21.885 79.705 24.735 81.865 ;
      RECT 21.885 82.385 24.735 84.545 ;
      RECT 21.885 97.955 24.735 100.115 ;
      RECT 21.885 100.635 24.735 102.795 ;
      RECT 21.885 116.205 24.735 118.365 ;
      RECT 21.885 118.885 24.735 121.045 ;
      RECT 21.885 134.455 24.735 136.615 ;
      RECT 21.885 137.135 24.735 139.295 ;
      RECT 21.885 152.705 24.735 154.865 ;
      RECT 21.885 155.385 24.735 157.545 ;
      RECT 21.885 170.955 24.735 173.115 ;
      RECT 21.885 173.635 24.735 175.795 ;
      RECT 21.885 189.205 24.735 191.365 ;
      RECT 25.215 -8.865 28.065 -6.705 ;
      RECT 25.215 6.705 28.065 8.865 ;
      RECT 25.215 9.385 28.065 11.545 ;
      RECT 25.215 24.955 28.065 27.115 ;
      RECT 25.215 27.635 28.065 29.795 ;
      RECT 25.215 43.205 28.065 45.365 ;
      RECT 25.215 45.885 28.065 48.045 ;
      RECT 25.215 61.455 28.065 63.615 ;
      RECT 25.215 64.135 28.065 66.295 ;
      RECT 25.215 79.705 28.065 81.865 ;
      RECT 25.215 82.385 28.065 84.545 ;
      RECT 25.215 97.955 28.065 100.115 ;
      RECT 25.215 100.635 28.065 102.795 ;
      RECT 25.215 116.205 28.065 118.365 ;
      RECT 25.215 118.885 28.065 121.045 ;
      RECT 25.215 134.455 28.065 136.615 ;
      RECT 25.215 137.135 28.065 139.295 ;
      RECT 25.215 152.705 28.065 154.865 ;
      RECT 25.215 155.385 28.065 157.545 ;
      RECT 25.215 170.955 28.065 173.115 ;
      RECT 25.215 173.635 28.065 175.795 ;
      RECT 25.215 189.205 28.065 191.365 ;
      RECT 28.545 -8.865 31.395 -6.705 ;
      RECT 28.545 6.705 31.395 8.865 ;
      RECT 28.545 9.385 31.395 11.545 ;
      RECT 28.545 24.955 31.395 27.115 ;
      RECT 28.545 27.635 31.395 29.795 ;
      RECT 28.545 43.205 31.395 45.365 ;
      RECT 28.545 45.885 31.395 48.045 ;
      RECT 28.545 61.455 31.395 63.615 ;
      RECT 28.545 64.135 31.395 66.295 ;
      RECT 28.545 79.705 31.395 81.865 ;
      RECT 28.545 82.385 31.395 84.545 ;
      RECT 28.545 97.955 31.395 100.115 ;
      RECT 28.545 100.635 31.395 102.795 ;
      RECT 28.545 116.205 31.395 118.365 ;
      RECT 28.545 118.885 31.395 121.045 ;
      RECT 28.545 134.455 31.395 136.615 ;
      RECT 28.545 137.135 31.395 139.295 ;
      RECT 28.545 152.705 31.395 154.865 ;
      RECT 28.545 155.385 31.395 157.545 ;
      RECT 28.545 170.955 31.395 173.115 ;
      RECT 28.545 173.635 31.395 175.795 ;
      RECT 28.545 189.205 31.395 191.365 ;
      RECT 31.875 -8.865 34.725 -6.705 ;
      RECT 31.875 6.705 34.725 8.865 ;
      RECT 31.875 9.385 34.725 11.545 ;
      RECT 31.875 24.955 34.725 27.115 ;
      RECT 31.875 27.635 34.725 29.795 ;
      RECT 31.875 43.205 34.725 45.365 ;
      RECT 31.875 45.885 34.725 48.045 ;
      RECT 31.875 61.455 34.725 63.615 ;
      RECT 31.875 64.135 34.725 66.295 ;
      RECT 31.875 79.705 34.725 81.865 ;
      RECT 31.875 82.385 34.725 84.545 ;
      RECT 31.875 97.955 34.725 100.115 ;
      RECT 31.875 100.635 34.725 102.795 ;
      RECT 31.875 116.205 34.725 118.365 ;
      RECT 31.875 118.885 34.725 121.045 ;
      RECT 31.875 134.455 34.725 136.615 ;
      RECT 31.875 137.135 34.725 139.295 ;
      RECT 31.875 152.705 34.725 154.865 ;
      RECT 31.875 155.385 34.725 157.545 ;
      RECT 31.875 170.955 34.725 173.115 ;
      RECT 31.875 173.635 34.725 175.795 ;
      RECT 31.875 189.205 34.725 191.365 ;
      RECT 35.205 -8.865 38.055 -6.705 ;
      RECT 35.205 6.705 38.055 8.865 ;
      RECT 35.205 9.385 38.055 11.545 ;
      RECT 35.205 24.955 38.055 27.115 ;
      RECT 35.205 27.635 38.055 29.795 ;
      RECT 35.205 43.205 38.055 45.365 ;
      RECT 35.205 45.885 38.055 48.045 ;
      RECT 35.205 61.455 38.055 63.615 ;
      RECT 35.205 64.135 38.055 66.295 ;
      RECT 35.205 79.705 38.055 81.865 ;
      RECT 35.205 82.385 38.055 84.545 ;
      RECT 35.205 97.955 38.055 100.115 ;
      RECT 35.205 100.635 38.055 102.795 ;
      RECT 35.205 116.205 38.055 118.365 ;
      RECT 35.205 118.885 38.055 121.045 ;
      RECT 35.205 134.455 38.055 136.615 ;
      RECT 35.205 137.135 38.055 139.295 ;
      RECT 35.205 152.705 38.055 154.865 ;
      RECT 35.205 155.385 38.055 157.545 ;
      RECT 35.205 170.955 38.055 173.115 ;
      RECT 35.205 173.635 38.055 175.795 ;
      RECT 35.205 189.205 38.055 191.365 ;
      RECT 38.535 -8.865 41.385 -6.705 ;
      RECT 38.535 6.705 41.385 8.865 ;
      RECT 38.535 9.385 41.385 11.545 ;
      RECT 38.535 24.955 41.385 27.115 ;
      RECT 38.535 27.635 41.385 29.795 ;
      RECT 38.535 43.205 41.385 45.365 ;
      RECT 38.535 45.885 41.385 48.045 ;
      RECT 38.535 61.455 41.385 63.615 ;
      RECT 38.535 64.135 41.385 66.295 ;
      RECT 38.535 79.705 41.385 81.865 ;
      RECT 38.535 82.385 41.385 84.545 ;
      RECT 38.535 97.955 41.385 100.115 ;
      RECT 38.535 100.635 41.385 102.795 ;
      RECT 38.535 116.205 41.385 118.365 ;
      RECT 38.535 118.885 41.385 121.045 ;
      RECT 38.535 134.455 41.385 136.615 ;
      RECT 38.535 137.135 41.385 139.295 ;
      RECT 38.535 152.705 41.385 154.865 ;
      RECT 38.535 155.385 41.385 157.545 ;
      RECT 38.535 170.955 41.385 173.115 ;
      RECT 38.535 173.635 41.385 175.795 ;
      RECT 38.535 189.205 41.385 191.365 ;
      RECT 41.865 -8.865 44.715 -6.705 ;
      RECT 41.865 6.705 44.715 8.865 ;
      RECT 41.865 9.385 44.715 11.545 ;
      RECT 41.865 24.955 44.715 27.115 ;
      RECT 41.865 27.635 44.715 29.795 ;
      RECT 41.865 43.205 44.715 45.365 ;
      RECT 41.865 45.885 44.715 48.045 ;
      RECT 41.865 61.455 44.715 63.615 ;
      RECT 41.865 64.135 44.715 66.295 ;
      RECT 41.865 79.705 44.715 81.865 ;
      RECT 41.865 82.385 44.715 84.545 ;
      RECT 41.865 97.955 44.715 100.115 ;
      RECT 41.865 100.635 44.715 102.795 ;
      RECT 41.865 116.205 44.715 118.365 ;
      RECT 41.865 118.885 44.715 121.045 ;
      RECT 41.865 134.455 44.715 136.615 ;
      RECT 41.865 137.135 44.715 139.295 ;
      RECT 41.865 152.705 44.715 154.865 ;
      RECT 41.865 155.385 44.715 157.545 ;
      RECT 41.865 170.955 44.715 173.115 ;
      RECT 41.865 173.635 44.715 175.795 ;
      RECT 41.865 189.205 44.715 191.365 ;
      RECT 45.195 -8.865 48.045 -6.705 ;
      RECT 45.195 6.705 48.045 8.865 ;
      RECT 45.195 9.385 48.045 11.545 ;
      RECT 45.195 24.955 48.045 27.115 ;
      RECT 45.195 27.635 48.045 29.795 ;
      RECT 45.195 43.205 48.045 45.365 ;
      RECT 45.195 45.885 48.045 48.045 ;
      RECT 45.195 61.455 48.045 63.615 ;
      RECT 45.195 64.135 48.045 66.295 ;
      RECT 45.195 79.705 48.045 81.865 ;
      RECT 45.195 82.385 48.045 84.545 ;
      RECT 45.195 97.955 48.045 100.115 ;
      RECT 45.195 100.635 48.045 102.795 ;
      RECT 45.195 116.205 48.045 118.365 ;
      RECT 45.195 118.885 48.045 121.045 ;
      RECT 45.195 134.455 48.045 136.615 ;
      RECT 45.195 137.135 48.045 139.295 ;
      RECT 45.195 152.705 48.045 154.865 ;
      RECT 45.195 155.385 48.045 157.545 ;
      RECT 45.195 170.955 48.045 173.115 ;
      RECT 45.195 173.635 48.045 175.795 ;
      RECT 45.195 189.205 48.045 191.365 ;
      RECT 48.525 -8.865 51.375 -6.705 ;
      RECT 48.525 6.705 51.375 8.865 ;
      RECT 48.525 9.385 51.375 11.545 ;
      RECT 48.525 24.955 51.375 27.115 ;
      RECT 48.525 27.635 51.375 29.795 ;
      RECT 48.525 43.205 51.375 45.365 ;
      RECT 48.525 45.885 51.375 48.045 ;
      RECT 48.525 61.455 51.375 63.615 ;
      RECT 48.525 64.135 51.375 66.295 ;
      RECT 48.525 79.705 51.375 81.865 ;
      RECT 48.525 82.385 51.375 84.545 ;
      RECT 48.525 97.955 51.375 100.115 ;
      RECT 48.525 100.635 51.375 102.795 ;
      RECT 48.525 116.205 51.375 118.365 ;
      RECT 48.525 118.885 51.375 121.045 ;
      RECT 48.525 134.455 51.375 136.615 ;
      RECT 48.525 137.135 51.375 139.295 ;
      RECT 48.525 152.705 51.375 154.865 ;
      RECT 48.525 155.385 51.375 157.545 ;
      RECT 48.525 170.955 51.375 173.115 ;
      RECT 48.525 173.635 51.375 175.795 ;
      RECT 48.525 189.205 51.375 191.365 ;
      RECT 51.855 -8.865 54.705 -6.705 ;
      RECT 51.855 6.705 54.705 8.865 ;
      RECT 51.855 9.385 54.705 11.545 ;
      RECT 51.855 24.955 54.705 27.115 ;
      RECT 51.855 27.635 54.705 29.795 ;
      RECT 51.855 43.205 54.705 45.365 ;
      RECT 51.855 45.885 54.705 48.045 ;
      RECT 51.855 61.455 54.705 63.615 ;
      RECT 51.855 64.135 54.705 66.295 ;
      RECT 51.855 79.705 54.705 81.865 ;
      RECT 51.855 82.385 54.705 84.545 ;
      RECT 51.855 97.955 54.705 100.115 ;
      RECT 51.855 100.635 54.705 102.795 ;
      RECT 51.855 116.205 54.705 118.365 ;
      RECT 51.855 118.885 54.705 121.045 ;
      RECT 51.855 134.455 54.705 136.615 ;
      RECT 51.855 137.135 54.705 139.295 ;
      RECT 51.855 152.705 54.705 154.865 ;
      RECT 51.855 155.385 54.705 157.545 ;
      RECT 51.855 170.955 54.705 173.115 ;
      RECT 51.855 173.635 54.705 175.795 ;
      RECT 51.855 189.205 54.705 191.365 ;
      RECT 55.185 -8.865 58.035 -6.705 ;
      RECT 55.185 6.705 58.035 8.865 ;
      RECT 55.185 9.385 58.035 11.545 ;
      RECT 55.185 24.955 58.035 27.115 ;
      RECT 55.185 27.635 58.035 29.795 ;
      RECT 55.185 43.205 58.035 45.365 ;
      RECT 55.185 45.885 58.035 48.045 ;
      RECT 55.185 61.455 58.035 63.615 ;
      RECT 55.185 64.135 58.035 66.295 ;
      RECT 55.185 79.705 58.035 81.865 ;
      RECT 55.185 82.385 58.035 84.545 ;
      RECT 55.185 97.955 58.035 100.115 ;
      RECT 55.185 100.635 58.035 102.795 ;
      RECT 55.185 116.205 58.035 118.365 ;
      RECT 55.185 118.885 58.035 121.045 ;
      RECT 55.185 134.455 58.035 136.615 ;
      RECT 55.185 137.135 58.035 139.295 ;
      RECT 55.185 152.705 58.035 154.865 ;
      RECT 55.185 155.385 58.035 157.545 ;
      RECT 55.185 170.955 58.035 173.115 ;
      RECT 55.185 173.635 58.035 175.795 ;
      RECT 55.185 189.205 58.035 191.365 ;
      RECT 58.515 -8.865 61.365 -6.705 ;
      RECT 58.515 6.705 61.365 8.865 ;
      RECT 58.515 9.385 61.365 11.545 ;
      RECT 58.515 24.955 61.365 27.115 ;
      RECT 58.515 27.635 61.365 29.795 ;
      RECT 58.515 43.205 61.365 45.365 ;
      RECT 58.515 45.885 61.365 48.045 ;
      RECT 58.515 61.455 61.365 63.615 ;
      RECT 58.515 64.135 61.365 66.295 ;
      RECT 58.515 79.705 61.365 81.865 ;
      RECT 58.515 82.385 61.365 84.545 ;
      RECT 58.515 97.955 61.365 100.115 ;
      RECT 58.515 100.635 61.365 102.795 ;
      RECT 58.515 116.205 61.365 118.365 ;
      RECT 58.515 118.885 61.365 121.045 ;
      RECT 58.515 134.455 61.365 136.615 ;
      RECT 58.515 137.135 61.365 139.295 ;
      RECT 58.515 152.705 61.365 154.865 ;
      RECT 58.515 155.385 61.365 157.545 ;
      RECT 58.515 170.955 61.365 173.115 ;
      RECT 58.515 173.635 61.365 175.795 ;
      RECT 58.515 189.205 61.365 191.365 ;
      RECT 61.845 -8.865 64.695 -6.705 ;
      RECT 61.845 6.705 64.695 8.865 ;
      RECT 61.845 9.385 64.695 11.545 ;
      RECT 61.845 24.955 64.695 27.115 ;
      RECT 61.845 27.635 64.695 29.795 ;
      RECT 61.845 43.205 64.695 45.365 ;
      RECT 61.845 45.885 64.695 48.045 ;
      RECT 61.845 61.455 64.695 63.615 ;
      RECT 61.845 64.135 64.695 66.295 ;
      RECT 61.845 79.705 64.695 81.865 ;
      RECT 61.845 82.385 64.695 84.545 ;
      RECT 61.845 97.955 64.695 100.115 ;
      RECT 61.845 100.635 64.695 102.795 ;
      RECT 61.845 116.205 64.695 118.365 ;
      RECT 61.845 118.885 64.695 121.045 ;
      RECT 61.845 134.455 64.695 136.615 ;
      RECT 61.845 137.135 64.695 139.295 ;
      RECT 61.845 152.705 64.695 154.865 ;
      RECT 61.845 155.385 64.695 157.545 ;
      RECT 61.845 170.955 64.695 173.115 ;
      RECT 61.845 173.635 64.695 175.795 ;
      RECT 61.845 189.205 64.695 191.365 ;
      RECT 65.175 -8.865 68.025 -6.705 ;
      RECT 65.175 6.705 68.025 8.865 ;
      RECT 65.175 9.385 68.025 11.545 ;
      RECT 65.175 24.955 68.025 27.115 ;
      RECT 65.175 27.635 68.025 29.795 ;
      RECT 65.175 43.205 68.025 45.365 ;
      RECT 65.175 45.885 68.025 48.045 ;
      RECT 65.175 61.455 68.025 63.615 ;
      RECT 65.175 64.135 68.025 66.295 ;
      RECT 65.175 79.705 68.025 81.865 ;
      RECT 65.175 82.385 68.025 84.545 ;
      RECT 65.175 97.955 68.025 100.115 ;
      RECT 65.175 100.635 68.025 102.795 ;
      RECT 65.175 116.205 68.025 118.365 ;
      RECT 65.175 118.885 68.025 121.045 ;
      RECT 65.175 134.455 68.025 136.615 ;
      RECT 65.175 137.135 68.025 139.295 ;
      RECT 65.175 152.705 68.025 154.865 ;
      RECT 65.175 155.385 68.025 157.545 ;
      RECT 65.175 170.955 68.025 173.115 ;
      RECT 65.175 173.635 68.025 175.795 ;
      RECT 65.175 189.205 68.025 191.365 ;
      RECT 68.770 -9.630 69.270 192.130 ;
    LAYER met1 ;
      RECT -2.670 -10.130 69.270 -9.630 ;
      RECT -2.670 -9.630 -2.170 192.130 ;
      RECT -2.670 192.130 32.300 192.630 ;
      RECT -1.425 -8.865 1.425 -0.070 ;
      RECT -1.425 0.070 1.425 8.865 ;
      RECT -1.425 9.385 1.425 18.180 ;
      RECT -1.425 18.320 1.425 27.115 ;
      RECT -1.425 27.635 1.425 36.430 ;
      RECT -1.425 36.570 1.425 45.365 ;
      RECT -1.425 45.885 1.425 54.680 ;
      RECT -1.425 54.820 1.425 63.615 ;
      RECT -1.425 64.135 1.425 72.930 ;
      RECT -1.425 73.070 1.425 81.865 ;
      RECT -1.425 82.385 1.425 91.180 ;
      RECT -1.425 91.320 1.425 100.115 ;
      RECT -1.425 100.635 1.425 109.430 ;
      RECT -1.425 109.570 1.425 118.365 ;
      RECT -1.425 118.885 1.425 127.680 ;
      RECT -1.425 127.820 1.425 136.615 ;
      RECT -1.425 137.135 1.425 145.930 ;
      RECT -1.425 146.070 1.425 154.865 ;
      RECT -1.425 155.385 1.425 164.180 ;
      RECT -1.425 164.320 1.425 173.115 ;
      RECT -1.425 173.635 1.425 182.430 ;
      RECT -1.425 182.570 1.425 191.365 ;
      RECT 1.905 -8.865 4.755 -0.070 ;
      RECT 1.905 0.070 4.755 8.865 ;
      RECT 1.905 9.385 4.755 18.180 ;
      RECT 1.905 18.320 4.755 27.115 ;
      RECT 1.905 27.635 4.755 36.430 ;
      RECT 1.905 36.570 4.755 45.365 ;
      RECT 1.905 45.885 4.755 54.680 ;
      RECT 1.905 54.820 4.755 63.615 ;
      RECT 1.905 64.135 4.755 72.930 ;
      RECT 1.905 73.070 4.755 81.865 ;
      RECT 1.905 82.385 4.755 91.180 ;
      RECT 1.905 91.320 4.755 100.115 ;
      RECT 1.905 100.635 4.755 109.430 ;
      RECT 1.905 109.570 4.755 118.365 ;
      RECT 1.905 118.885 4.755 127.680 ;
      RECT 1.905 127.820 4.755 136.615 ;
      RECT 1.905 137.135 4.755 145.930 ;
      RECT 1.905 146.070 4.755 154.865 ;
      RECT 1.905 155.385 4.755 164.180 ;
      RECT 1.905 164.320 4.755 173.115 ;
      RECT 1.905 173.635 4.755 182.430 ;
      RECT 1.905 182.570 4.755 191.365 ;
      RECT 5.235 -8.865 8.085 -0.070 ;
      RECT 5.235 0.070 8.085 8.865 ;
      RECT 5.235 9.385 8.085 18.180 ;
      RECT 5.235 18.320 8.085 27.115 ;
      RECT 5.235 27.635 8.085 36.430 ;
      RECT 5.235 36.570 8.085 45.365 ;
      RECT 5.235 45.885 8.085 54.680 ;
      RECT 5.235 54.820 8.085 63.615 ;
      RECT 5.235 64.135 8.085 72.930 ;
      RECT 5.235 73.070 8.085 81.865 ;
      RECT 5.235 82.385 8.085 91.180 ;
      RECT 5.235 91.320 8.085 100.115 ;
      RECT 5.235 100.635 8.085 109.430 ;
      RECT 5.235 109.570 8.085 118.365 ;
      RECT 5.235 118.885 8.085 127.680 ;
      RECT 5.235 127.820 8.085 136.615 ;
      RECT 5.235 137.135 8.085 145.930 ;
      RECT 5.235 146.070 8.085 154.865 ;
      RECT 5.235 155.385 8.085 164.180 ;
      RECT 5.235 164.320 8.085 173.115 ;
      RECT 5.235 173.635 8.085 182.430 ;
      RECT 5.235 182.570 8.085 191.365 ;
      RECT 8.565 -8.865 11.415 -0.070 ;
      RECT 8.565 0.070 11.415 8.865 ;
      RECT 8.565 9.385 11.415 18.180 ;
      RECT 8.565 18.320 11.415 27.115 ;
      RECT 8.565 27.635 11.415 36.430 ;
      RECT 8.565 36.570 11.415 45.365 ;
      RECT 8.565 45.885 11.415 54.680 ;
      RECT 8.565 54.820 11.415 63.615 ;
      RECT 8.565 64.135 11.415 72.930 ;
      RECT 8.565 73.070 11.415 81.865 ;
      RECT 8.565 82.385 11.415 91.180 ;
      RECT 8.565 91.320 11.415 100.115 ;
      RECT 8.565 100.635 11.415 109.430 ;
      RECT 8.565 109.570 11.415 118.365 ;
      RECT 8.565 118.885 11.415 127.680 ;
      RECT 8.565 127.820 11.415 136.615 ;
      RECT 8.565 137.135 11.415 145.930 ;
      RECT 8.565 146.070 11.415 154.865 ;
      RECT 8.565 155.385 11.415 164.180 ;
      RECT 8.565 164.320 11.415 173.115 ;
      RECT 8.565 173.635 11.415 182.430 ;
      RECT 8.565 182.570 11.415 191.365 ;
      RECT 11.895 -8.865 14.745 -0.070 ;
      RECT 11.895 0.070 14.745 8.865 ;
      RECT 11.895 9.385 14.745 18.180 ;
      RECT 11.895 18.320 14.745 27.115 ;
      RECT 11.895 27.635 14.745 36.430 ;
      RECT 11.895 36.570 14.745 45.365 ;
      RECT 11.895 45.885 14.745 54.680 ;
      RECT 11.895 54.820 14.745 63.615 ;
      RECT 11.895 64.135 14.745 72.930 ;
      RECT 11.895 73.070 14.745 81.865 ;
      RECT 11.895 82.385 14.745 91.180 ;
      RECT 11.895 91.320 14.745 100.115 ;
      RECT 11.895 100.635 14.745 109.430 ;
      RECT 11.895 109.570 14.745 118.365 ;
      RECT 11.895 118.885 14.745 127.680 ;
      RECT 11.895 127.820 14.745 136.615 ;
      RECT 11.895 137.135 14.745 145.930 ;
      RECT 11.895 146.070 14.745 154.865 ;
      RECT 11.895 155.385 14.745 164.180 ;
      RECT 11.895 164.320 14.745 173.115 ;
      RECT 11.895 173.635 14.745 182.430 ;
      RECT 11.895 182.570 14.745 191.365 ;
      RECT 15.225 -8.865 18.075 -0.070 ;
      RECT 15.225 0.070 18.075 8.865 ;
      RECT 15.225 9.385 18.075 18.180 ;
      RECT 15.225 18.320 18.075 27.115 ;
      RECT 15.225 27.635 18.075 36.430 ;
      RECT 15.225 36.570 18.075 45.365 ;
      RECT 15.225 45.885 18.075 54.680 ;
      RECT 15.225 54.820 18.075 63.615 ;
      RECT 15.225 64.135 18.075 72.930 ;
      RECT 15.225 73.070 18.075 81.865 ;
      RECT 15.225 82.385 18.075 91.180 ;
      RECT 15.225 91.320 18.075 100.115 ;
      RECT 15.225 100.635 18.075 109.430 ;
      RECT 15.225 109.570 18.075 118.365 ;
      RECT 15.225 118.885 18.075 127.680 ;
      RECT 15.225 127.820 18.075 136.615 ;
      RECT 15.225 137.135 18.075 145.930 ;
      RECT 15.225 146.070 18.075 154.865 ;
      RECT 15.225 155.385 18.075 164.180 ;
      RECT 15.225 164.320 18.075 173.115 ;
      RECT 15.225 173.635 18.075 182.430 ;
      RECT 15.225 182.570 18.075 191.365 ;
      RECT 18.555 -8.865 21.405 -0.070 ;
      RECT 18.555 0.070 21.405 8.865 ;
      RECT 18.555 9.385 21.405 18.180 ;
      RECT 18.555 18.320 21.405 27.115 ;
      RECT 18.555 27.635 21.405 36.430 ;
      RECT 18.555 36.570 21.405 45.365 ;
      RECT 18.555 45.885 21.405 54.680 ;
      RECT 18.555 54.820 21.405 63.615 ;
      RECT 18.555 64.135 21.405 72.930 ;
      RECT 18.555 73.070 21.405 81.865 ;
      RECT 18.555 82.385 21.405 91.180 ;
      RECT 18.555 91.320 21.405 100.115 ;
      RECT 18.555 100.635 21.405 109.430 ;
      RECT 18.555 109.570 21.405 118.365 ;
      RECT 18.555 118.885 21.405 127.680 ;
      RECT 18.555 127.820 21.405 136.615 ;
      RECT 18.555 137.135 21.405 145.930 ;
      RECT 18.555 146.070 21.405 154.865 ;
      RECT 18.555 155.385 21.405 164.180 ;
      RECT 18.555 164.320 21.405 173.115 ;
      RECT 18.555 173.635 21.405 182.430 ;
      RECT 18.555 182.570 21.405 191.365 ;
      RECT 21.885 -8.865 24.735 -0.070 ;
      RECT 21.885 0.070 24.735 8.865 ;
      RECT 21.885 9.385 24.735 18.180 ;
      RECT 21.885 18.320 24.735 27.115 ;
      RECT 21.885 27.635 24.735 36.430 ;
      RECT 21.885 36.570 24.735 45.365 ;
      RECT 21.885 45.885 24.735 54.680 ;
      RECT 21.885 54.820 24.735 63.615 ;
      RECT 21.885 64.135 24.735 72.930 ;
      RECT 21.885 73.070 24.735 81.865 ;
      RECT 21.885 82.385 24.735 91.180 ;
      RECT 21.885 91.320 24.735 100.115 ;
      RECT 21.885 100.635 24.735 109.430 ;
      RECT 21.885 109.570 24.735 118.365 ;
      RECT 21.885 118.885 24.735 127.680 ;
      RECT 21.885 127.820 24.735 136.615 ;
      RECT 21.885 137.135 24.735 145.930 ;
      RECT 21.885 146.070 24.735 154.865 ;
      RECT 21.885 155.385 24.735 164.180 ;
      RECT 21.885 164.320 24.735 173.115 ;
      RECT 21.885 173.635 24.735 182.430 ;
      RECT 21.885 182.570 24.735 191.365 ;
      RECT 25.215 -8.865 28.065 -0.070 ;
      RECT 25.215 0.070 28.065 8.865 ;
      RECT 25.215 9.385 28.065 18.180 ;
      RECT 25.215 18.320 28.065 27.115 ;
      RECT 25.215 27.635 28.065 36.430 ;
      RECT 25.215 36.570 28.065 45.365 ;
      RECT 25.215 45.885 28.065 54.680 ;
      RECT 25.215 54.820 28.065 63.615 ;
      RECT 25.215 64.135 28.065 72.930 ;
      RECT 25.215 73.070 28.065 81.865 ;
      RECT 25.215 82.385 28.065 91.180 ;
      RECT 25.215 91.320 28.065 100.115 ;
      RECT 25.215 100.635 28.065 109.430 ;
      RECT 25.215 109.570 28.065 118.365 ;
      RECT 25.215 118.885 28.065 127.680 ;
      RECT 25.215 127.820 28.065 136.615 ;
      RECT 25.215 137.135 28.065 145.930 ;
      RECT 25.215 146.070 28.065 154.865 ;
      RECT 25.215 155.385 28.065 164.180 ;
      RECT 25.215 164.320 28.065 173.115 ;
      RECT 25.215 173.635 28.065 182.430 ;
      RECT 25.215 182.570 28.065 191.365 ;
      RECT 28.545 -8.865 31.395 -0.070 ;
      RECT 28.545 0.070 31.395 8.865 ;
      RECT 28.545 9.385 31.395 18.180 ;
      RECT 28.545 18.320 31.395 27.115 ;
      RECT 28.545 27.635 31.395 36.430 ;
      RECT 28.545 36.570 31.395 45.365 ;
      RECT 28.545 45.885 31.395 54.680 ;
      RECT 28.545 54.820 31.395 63.615 ;
      RECT 28.545 64.135 31.395 72.930 ;
      RECT 28.545 73.070 31.395 81.865 ;
      RECT 28.545 82.385 31.395 91.180 ;
      RECT 28.545 91.320 31.395 100.115 ;
      RECT 28.545 100.635 31.395 109.430 ;
      RECT 28.545 109.570 31.395 118.365 ;
      RECT 28.545 118.885 31.395 127.680 ;
      RECT 28.545 127.820 31.395 136.615 ;
      RECT 28.545 137.135 31.395 145.930 ;
      RECT 28.545 146.070 31.395 154.865 ;
      RECT 28.545 155.385 31.395 164.180 ;
      RECT 28.545 164.320 31.395 173.115 ;
      RECT 28.545 173.635 31.395 182.430 ;
      RECT 28.545 182.570 31.395 191.365 ;
      RECT 31.875 -8.865 34.725 -0.070 ;
      RECT 31.875 0.070 34.725 8.865 ;
      RECT 31.875 9.385 34.725 18.180 ;
      RECT 31.875 18.320 34.725 27.115 ;
      RECT 31.875 27.635 34.725 36.430 ;
      RECT 31.875 36.570 34.725 45.365 ;
      RECT 31.875 45.885 34.725 54.680 ;
      RECT 31.875 54.820 34.725 63.615 ;
      RECT 31.875 64.135 34.725 72.930 ;
      RECT 31.875 73.070 34.725 81.865 ;
      RECT 31.875 82.385 34.725 91.180 ;
      RECT 31.875 91.320 34.725 100.115 ;
      RECT 31.875 100.635 34.725 109.430 ;
      RECT 31.875 109.570 34.725 118.365 ;
      RECT 31.875 118.885 34.725 127.680 ;
      RECT 31.875 127.820 34.725 136.615 ;
      RECT 31.875 137.135 34.725 145.930 ;
      RECT 31.875 146.070 34.725 154.865 ;
      RECT 31.875 155.385 34.725 164.180 ;
      RECT 31.875 164.320 34.725 173.115 ;
      RECT 31.875 173.635 34.725 182.430 ;
      RECT 31.875 182.570 34.725 191.365 ;
      RECT 34.300 192.130 69.270 192.630 ;
      RECT 35.205 -8.865 38.055 -0.070 ;
      RECT 35.205 0.070 38.055 8.865 ;
      RECT 35.205 9.385 38.055 18.180 ;
      RECT 35.205 18.320 38.055 27.115 ;
      RECT 35.205 27.635 38.055 36.430 ;
      RECT 35.205 36.570 38.055 45.365 ;
      RECT 35.205 45.885 38.055 54.680 ;
      RECT 35.205 54.820 38.055 63.615 ;
      RECT 35.205 64.135 38.055 72.930 ;
      RECT 35.205 73.070 38.055 81.865 ;
      RECT 35.205 82.385 38.055 91.180 ;
      RECT 35.205 91.320 38.055 100.115 ;
      RECT 35.205 100.635 38.055 109.430 ;
      RECT 35.205 109.570 38.055 118.365 ;
      RECT 35.205 118.885 38.055 127.680 ;
      RECT 35.205 127.820 38.055 136.615 ;
      RECT 35.205 137.135 38.055 145.930 ;
      RECT 35.205 146.070 38.055 154.865 ;
      RECT 35.205 155.385 38.055 164.180 ;
      RECT 35.205 164.320 38.055 173.115 ;
      RECT 35.205 173.635 38.055 182.430 ;
      RECT 35.205 182.570 38.055 191.365 ;
      RECT 38.535 -8.865 41.385 -0.070 ;
      RECT 38.535 0.070 41.385 8.865 ;
      RECT 38.535 9.385 41.385 18.180 ;
      RECT 38.535 18.320 41.385 27.115 ;
      RECT 38.535 27.635 41.385 36.430 ;
      RECT 38.535 36.570 41.385 45.365 ;
      RECT 38.535 45.885 41.385 54.680 ;
      RECT 38.535 54.820 41.385 63.615 ;
      RECT 38.535 64.135 41.385 72.930 ;
      RECT 38.535 73.070 41.385 81.865 ;
      RECT 38.535 82.385 41.385 91.180 ;
      RECT 38.535 91.320 41.385 100.115 ;
      RECT 38.535 100.635 41.385 109.430 ;
      RECT 38.535 109.570 41.385 118.365 ;
      RECT 38.535 118.885 41.385 127.680 ;
      RECT 38.535 127.820 41.385 136.615 ;
      RECT 38.535 137.135 41.385 145.930 ;
      RECT 38.535 146.070 41.385 154.865 ;
      RECT 38.535 155.385 41.385 164.180 ;
      RECT 38.535 164.320 41.385 173.115 ;
      RECT 38.535 173.635 41.385 182.430 ;
      RECT 38.535 182.570 41.385 191.365 ;
      RECT 41.865 -8.865 44.715 -0.070 ;
      RECT 41.865 0.070 44.715 8.865 ;
      RECT 41.865 9.385 44.715 18.180 ;
      RECT 41.865 18.320 44.715 27.115 ;
      RECT 41.865 27.635 44.715 36.430 ;
      RECT 41.865 36.570 44.715 45.365 ;
      RECT 41.865 45.885 44.715 54.680 ;
      RECT 41.865 54.820 44.715 63.615 ;
      RECT 41.865 64.135 44.715 72.930 ;
      RECT 41.865 73.070 44.715 81.865 ;
      RECT 41.865 82.385 44.715 91.180 ;
      RECT 41.865 91.320 44.715 100.115 ;
      RECT 41.865 100.635 44.715 109.430 ;
      RECT 41.865 109.570 44.715 118.365 ;
      RECT 41.865 118.885 44.715 127.680 ;
      RECT 41.865 127.820 44.715 136.615 ;
      RECT 41.865 137.135 44.715 145.930 ;
      RECT 41.865 146.070 44.715 154.865 ;
      RECT 41.865 155.385 44.715 164.180 ;
      RECT 41.865 164.320 44.715 173.115 ;
      RECT 41.865 173.635 44.715 182.430 ;
      RECT 41.865 182.570 44.715 191.365 ;
      RECT 45.195 -8.865 48.045 -0.070 ;
      RECT 45.195 0.070 48.045 8.865 ;
      RECT 45.195 9.385 48.045 18.180 ;
      RECT 45.195 18.320 48.045 27.115 ;
      RECT 45.195 27.635 48.045 36.430 ;
      RECT 45.195 36.570 48.045 45.365 ;
      RECT 45.195 45.885 48.045 54.680 ;
      RECT 45.195 54.820 48.045 63.615 ;
      RECT 45.195 64.135 48.045 72.930 ;
      RECT 45.195 73.070 48.045 81.865 ;
      RECT 45.195 82.385 48.045 91.180 ;
      RECT 45.195 91.320 48.045 100.115 ;
      RECT 45.195 100.635 48.045 109.430 ;
      RECT 45.195 109.570 48.045 118.365 ;
      RECT 45.195 118.885 48.045 127.680 ;
      RECT 45.195 127.820 48.045 136.615 ;
      RECT 45.195 137.135 48.045 145.930 ;
      RECT 45.195 146.070 48.045 154.865 ;
      RECT 45.195 155.385 48.045 164.180 ;
      RECT 45.195 164.320 48.045 173.115 ;
      RECT 45.195 173.635 48.045 182.430 ;
      RECT 45.195 182.570 48.045 191.365 ;
      RECT 48.525 -8.865 51.375 -0.070 ;
      RECT 48.525 0.070 51.375 8.865 ;
      RECT 48.525 9.385 51.375 18.180 ;
      RECT 48.525 18.320 51.375 27.115 ;
      RECT 48.525 27.635 51.375 36.430 ;
      RECT 48.525 36.570 51.375 45.365 ;
      RECT 48.525 45.885 51.375 54.680 ;
      RECT 48.525 54.820 51.375 63.615 ;
      RECT 48.525 64.135 51.375 72.930 ;
      RECT 48.525 73.070 51.375 81.865 ;
      RECT 48.525 82.385 51.375 91.180 ;
      RECT 48.525 91.320 51.375 100.115 ;
      RECT 48.525 100.635 51.375 109.430 ;
      RECT 48.525 109.570 51.375 118.365 ;
      RECT 48.525 118.885 51.375 127.680 ;
      RECT 48.525 127.820 51.375 136.615 ;
      RECT 48.525 137.135 51.375 145.930 ;
      RECT 48.525 146.070 51.375 154.865 ;
      RECT 48.525 155.385 51.375 164.180 ;
      RECT 48.525 164.320 51.375 173.115 ;
      RECT 48.525 173.635 51.375 182.430 ;
      RECT 48.525 182.570 51.375 191.365 ;
      RECT 51.855 -8.865 54.705 -0.070 ;
      RECT 51.855 0.070 54.705 8.865 ;
      RECT 51.855 9.385 54.705 18.180 ;
      RECT 51.855 18.320 54.705 27.115 ;
      RECT 51.855 27.635 54.705 36.430 ;
      RECT 51.855 36.570 54.705 45.365 ;
      RECT 51.855 45.885 54.705 54.680 ;
      RECT 51.855 54.820 54.705 63.615 ;
      RECT 51.855 64.135 54.705 72.930 ;
      RECT 51.855 73.070 54.705 81.865 ;
      RECT 51.855 82.385 54.705 91.180 ;
      RECT 51.855 91.320 54.705 100.115 ;
      RECT 51.855 100.635 54.705 109.430 ;
      RECT 51.855 109.570 54.705 118.365 ;
      RECT 51.855 118.885 54.705 127.680 ;
      RECT 51.855 127.820 54.705 136.615 ;
      RECT 51.855 137.135 54.705 145.930 ;
      RECT 51.855 146.070 54.705 154.865 ;
      RECT 51.855 155.385 54.705 164.180 ;
      RECT 51.855 164.320 54.705 173.115 ;
      RECT 51.855 173.635 54.705 182.430 ;
      RECT 51.855 182.570 54.705 191.365 ;
      RECT 55.185 -8.865 58.035 -0.070 ;
      RECT 55.185 0.070 58.035 8.865 ;
      RECT 55.185 9.385 58.035 18.180 ;
      RECT 55.185 18.320 58.035 27.115 ;
      RECT 55.185 27.635 58.035 36.430 ;
      RECT 55.185 36.570 58.035 45.365 ;
      RECT 55.185 45.885 58.035 54.680 ;
      RECT 55.185 54.820 58.035 63.615 ;
      RECT 55.185 64.135 58.035 72.930 ;
      RECT 55.185 73.070 58.035 81.865 ;
      RECT 55.185 82.385 58.035 91.180 ;
      RECT 55.185 91.320 58.035 100.115 ;
      RECT 55.185 100.635 58.035 109.430 ;
      RECT 55.185 109.570 58.035 118.365 ;
      RECT 55.185 118.885 58.035 127.680 ;
      RECT 55.185 127.820 58.035 136.615 ;
      RECT 55.185 137.135 58.035 145.930 ;
      RECT 55.185 146.070 58.035 154.865 ;
      RECT 55.185 155.385 58.035 164.180 ;
      RECT 55.185 164.320 58.035 173.115 ;
      RECT 55.185 173.635 58.035 182.430 ;
      RECT 55.185 182.570 58.035 191.365 ;
      RECT 58.515 -8.865 61.365 -0.070 ;
      RECT 58.515 0.070 61.365 8.865 ;
      RECT 58.515 9.385 61.365 18.180 ;
      RECT 58.515 18.320 61.365 27.115 ;
      RECT 58.515 27.635 61.365 36.430 ;
      RECT 58.515 36.570 61.365 45.365 ;
      RECT 58.515 45.885 61.365 54.680 ;
      RECT 58.515 54.820 61.365 63.615 ;
      RECT 58.515 64.135 61.365 72.930 ;
      RECT 58.515 73.070 61.365 81.865 ;
      RECT 58.515 82.385 61.365 91.180 ;
      RECT 58.515 91.320 61.365 100.115 ;
      RECT 58.515 100.635 61.365 109.430 ;
      RECT 58.515 109.570 61.365 118.365 ;
      RECT 58.515 118.885 61.365 127.680 ;
      RECT 58.515 127.820 61.365 136.615 ;
      RECT 58.515 137.135 61.365 145.930 ;
      RECT 58.515 146.070 61.365 154.865 ;
      RECT 58.515 155.385 61.365 164.180 ;
      RECT 58.515 164.320 61.365 173.115 ;
      RECT 58.515 173.635 61.365 182.430 ;
      RECT 58.515 182.570 61.365 191.365 ;
      RECT 61.845 -8.865 64.695 -0.070 ;
      RECT 61.845 0.070 64.695 8.865 ;
      RECT 61.845 9.385 64.695 18.180 ;
      RECT 61.845 18.320 64.695 27.115 ;
      RECT 61.845 27.635 64.695 36.430 ;
      RECT 61.845 36.570 64.695 45.365 ;
      RECT 61.845 45.885 64.695 54.680 ;
      RECT 61.845 54.820 64.695 63.615 ;
      RECT 61.845 64.135 64.695 72.930 ;
      RECT 61.845 73.070 64.695 81.865 ;
      RECT 61.845 82.385 64.695 91.180 ;
      RECT 61.845 91.320 64.695 100.115 ;
      RECT 61.845 100.635 64.695 109.430 ;
      RECT 61.845 109.570 64.695 118.365 ;
      RECT 61.845 118.885 64.695 127.680 ;
      RECT 61.845 127.820 64.695 136.615 ;
      RECT 61.845 137.135 64.695 145.930 ;
      RECT 61.845 146.070 64.695 154.865 ;
      RECT 61.845 155.385 64.695 164.180 ;
      RECT 61.845 164.320 64.695 173.115 ;
      RECT 61.845 173.635 64.695 182.430 ;
      RECT 61.845 182.570 64.695 191.365 ;
      RECT 65.175 -8.865 68.025 -0.070 ;
      RECT 65.175 0.070 68.025 8.865 ;
      RECT 65.175 9.385 68.025 18.180 ;
      RECT 65.175 18.320 68.025 27.115 ;
      RECT 65.175 27.635 68.025 36.430 ;
      RECT 65.175 36.570 68.025 45.365 ;
      RECT 65.175 45.885 68.025 54.680 ;
      RECT 65.175 54.820 68.025 63.615 ;
      RECT 65.175 64.135 68.025 72.930 ;
      RECT 65.175 73.070 68.025 81.865 ;
      RECT 65.175 82.385 68.025 91.180 ;
      RECT 65.175 91.320 68.025 100.115 ;
      RECT 65.175 100.635 68.025 109.430 ;
      RECT 65.175 109.570 68.025 118.365 ;
      RECT 65.175 118.885 68.025 127.680 ;
      RECT 65.175 127.820 68.025 136.615 ;
      RECT 65.175 137.135 68.025 145.930 ;
      RECT 65.175 146.070 68.025 154.865 ;
      RECT 65.175 155.385 68.025 164.180 ;
      RECT 65.175 164.320 68.025 173.115 ;
      RECT 65.175 173.635 68.025 182.430 ;
      RECT 65.175 182.570 68.025 191.365 ;
      RECT 68.770 -9.630 69.270 192.130 ;
    LAYER met2 ;
      RECT -29.370 63.295 38.055 63.615 ;
      RECT -29.370 136.295 31.395 136.615 ;
      RECT -29.370 172.335 31.395 172.655 ;
      RECT -29.370 172.795 4.755 173.115 ;
      RECT -28.670 118.885 24.735 119.205 ;
      RECT -28.670 137.135 41.385 137.455 ;
      RECT -27.370 26.795 31.395 27.115 ;
      RECT -27.370 45.045 44.715 45.365 ;
      RECT -26.070 44.585 28.065 44.905 ;
      RECT -26.070 62.835 44.715 63.155 ;
      RECT -24.770 137.595 24.735 137.915 ;
      RECT -24.770 155.385 38.055 155.705 ;
      RECT -23.470 62.375 24.735 62.695 ;
      RECT -23.470 81.545 48.045 81.865 ;
      RECT -22.170 64.135 21.405 64.455 ;
      RECT -22.170 82.385 48.045 82.705 ;
      RECT -20.870 99.795 21.405 100.115 ;
      RECT -20.870 118.045 48.045 118.365 ;
      RECT -19.570 100.635 21.405 100.955 ;
      RECT -19.570 119.345 44.715 119.665 ;
      RECT -18.270 82.845 28.065 83.165 ;
      RECT -18.270 101.095 38.055 101.415 ;
      RECT -16.970 101.555 28.065 101.875 ;
      RECT -16.970 119.805 38.055 120.125 ;
      RECT -15.670 45.885 31.395 46.205 ;
      RECT -15.670 64.595 41.385 64.915 ;
      RECT -14.370 65.055 31.395 65.375 ;
      RECT -14.370 83.305 41.385 83.625 ;
      RECT -13.070 26.335 4.755 26.655 ;
      RECT -13.070 44.125 64.695 44.445 ;
      RECT -11.770 27.635 4.755 27.955 ;
      RECT -11.770 46.345 64.695 46.665 ;
      RECT -10.470 46.805 4.755 47.125 ;
      RECT -10.470 65.515 64.695 65.835 ;
      RECT -9.170 65.975 4.755 66.295 ;
      RECT -9.170 83.765 64.695 84.085 ;
      RECT -7.870 84.225 4.755 84.545 ;
      RECT -7.870 102.015 64.695 102.335 ;
      RECT -6.570 102.475 4.755 102.795 ;
      RECT -6.570 120.265 64.695 120.585 ;
      RECT -5.270 120.725 4.755 121.045 ;
      RECT -5.270 138.055 64.695 138.375 ;
      RECT -3.970 154.545 4.755 154.865 ;
      RECT -3.970 171.875 64.695 172.195 ;
      RECT -2.670 -8.865 68.025 -8.545 ;
      RECT -2.670 8.545 68.025 8.865 ;
      RECT -2.670 9.385 68.025 9.705 ;
      RECT -2.670 25.875 68.025 26.195 ;
      RECT -2.670 28.095 68.025 28.415 ;
      RECT -2.670 43.665 68.025 43.985 ;
      RECT -2.670 47.265 68.025 47.585 ;
      RECT -2.670 61.915 68.025 62.235 ;
      RECT -2.670 66.435 68.025 66.755 ;
      RECT -2.670 81.085 68.025 81.405 ;
      RECT -2.670 84.685 68.025 85.005 ;
      RECT -2.670 99.335 68.025 99.655 ;
      RECT -2.670 102.935 68.025 103.255 ;
      RECT -2.670 117.585 68.025 117.905 ;
      RECT -2.670 121.185 68.025 121.505 ;
      RECT -2.670 135.835 68.025 136.155 ;
      RECT -2.670 138.515 68.025 138.835 ;
      RECT -2.670 154.085 68.025 154.405 ;
      RECT -2.670 155.845 68.025 156.165 ;
      RECT -2.670 171.415 68.025 171.735 ;
      RECT -2.670 173.635 68.025 173.955 ;
      RECT -2.670 191.045 68.025 191.365 ;
      RECT 1.905 9.845 8.085 10.165 ;
      RECT 1.905 43.205 8.085 43.525 ;
      RECT 1.905 61.455 8.085 61.775 ;
      RECT 1.905 80.625 8.085 80.945 ;
      RECT 1.905 98.875 8.085 99.195 ;
      RECT 1.905 117.125 8.085 117.445 ;
      RECT 1.905 135.375 8.085 135.695 ;
      RECT 1.905 138.975 8.085 139.295 ;
      RECT 1.905 156.305 8.085 156.625 ;
      RECT 5.235 26.335 11.415 26.655 ;
      RECT 5.235 27.635 11.415 27.955 ;
      RECT 5.235 46.805 11.415 47.125 ;
      RECT 5.235 65.975 11.415 66.295 ;
      RECT 5.235 84.225 11.415 84.545 ;
      RECT 5.235 102.475 11.415 102.795 ;
      RECT 5.235 120.725 11.415 121.045 ;
      RECT 5.235 154.545 11.415 154.865 ;
      RECT 5.235 172.795 11.415 173.115 ;
      RECT 8.565 9.845 14.745 10.165 ;
      RECT 8.565 43.205 14.745 43.525 ;
      RECT 8.565 61.455 14.745 61.775 ;
      RECT 8.565 80.625 14.745 80.945 ;
      RECT 8.565 98.875 14.745 99.195 ;
      RECT 8.565 117.125 14.745 117.445 ;
      RECT 8.565 135.375 14.745 135.695 ;
      RECT 8.565 138.975 14.745 139.295 ;
      RECT 8.565 156.305 14.745 156.625 ;
      RECT 11.895 26.335 18.075 26.655 ;
      RECT 11.895 27.635 18.075 27.955 ;
      RECT 11.895 46.805 18.075 47.125 ;
      RECT 11.895 65.975 18.075 66.295 ;
      RECT 11.895 84.225 18.075 84.545 ;
      RECT 11.895 102.475 18.075 102.795 ;
      RECT 11.895 120.725 18.075 121.045 ;
      RECT 11.895 154.545 18.075 154.865 ;
      RECT 11.895 172.795 18.075 173.115 ;
      RECT 15.225 9.845 21.405 10.165 ;
      RECT 15.225 43.205 21.405 43.525 ;
      RECT 15.225 61.455 21.405 61.775 ;
      RECT 15.225 80.625 51.375 80.945 ;
      RECT 15.225 98.875 51.375 99.195 ;
      RECT 15.225 117.125 51.375 117.445 ;
      RECT 15.225 135.375 21.405 135.695 ;
      RECT 15.225 138.975 21.405 139.295 ;
      RECT 15.225 156.305 21.405 156.625 ;
      RECT 18.555 26.335 24.735 26.655 ;
      RECT 18.555 27.635 24.735 27.955 ;
      RECT 18.555 46.805 48.045 47.125 ;
      RECT 18.555 80.165 24.735 80.485 ;
      RECT 18.555 84.225 24.735 84.545 ;
      RECT 18.555 116.665 24.735 116.985 ;
      RECT 18.555 120.725 48.045 121.045 ;
      RECT 18.555 154.545 44.715 154.865 ;
      RECT 18.555 172.795 24.735 173.115 ;
      RECT 21.885 9.845 28.065 10.165 ;
      RECT 21.885 43.205 48.045 43.525 ;
      RECT 21.885 47.725 28.065 48.045 ;
      RECT 21.885 64.135 28.065 64.455 ;
      RECT 21.885 99.795 34.725 100.115 ;
      RECT 21.885 100.635 41.385 100.955 ;
      RECT 21.885 135.375 28.065 135.695 ;
      RECT 21.885 153.625 28.065 153.945 ;
      RECT 21.885 156.305 28.065 156.625 ;
      RECT 25.215 26.335 41.385 26.655 ;
      RECT 25.215 27.635 31.395 27.955 ;
      RECT 25.215 62.375 41.385 62.695 ;
      RECT 25.215 80.165 44.715 80.485 ;
      RECT 25.215 98.415 31.395 98.735 ;
      RECT 25.215 116.665 31.395 116.985 ;
      RECT 25.215 118.885 41.385 119.205 ;
      RECT 25.215 137.595 31.395 137.915 ;
      RECT 25.215 172.795 41.385 173.115 ;
      RECT 28.545 9.845 34.725 10.165 ;
      RECT 28.545 44.585 34.725 44.905 ;
      RECT 28.545 61.455 34.725 61.775 ;
      RECT 28.545 79.705 34.725 80.025 ;
      RECT 28.545 82.845 38.055 83.165 ;
      RECT 28.545 101.555 34.725 101.875 ;
      RECT 28.545 121.645 34.725 121.965 ;
      RECT 28.545 153.625 34.725 153.945 ;
      RECT 28.545 156.305 34.725 156.625 ;
      RECT 31.875 26.795 38.055 27.115 ;
      RECT 31.875 27.635 38.055 27.955 ;
      RECT 31.875 45.885 38.055 46.205 ;
      RECT 31.875 64.135 38.055 64.455 ;
      RECT 31.875 84.225 44.715 84.545 ;
      RECT 31.875 116.665 38.055 116.985 ;
      RECT 31.875 136.295 38.055 136.615 ;
      RECT 31.875 137.595 38.055 137.915 ;
      RECT 31.875 172.335 38.055 172.655 ;
      RECT 35.205 44.585 41.385 44.905 ;
      RECT 35.205 79.705 41.385 80.025 ;
      RECT 35.205 99.795 41.385 100.115 ;
      RECT 35.205 153.625 41.385 153.945 ;
      RECT 38.535 9.845 44.715 10.165 ;
      RECT 38.535 27.635 44.715 27.955 ;
      RECT 38.535 45.885 44.715 46.205 ;
      RECT 38.535 116.665 44.715 116.985 ;
      RECT 38.535 136.295 44.715 136.615 ;
      RECT 38.535 155.385 44.715 155.705 ;
      RECT 41.865 26.795 48.045 27.115 ;
      RECT 41.865 64.135 48.045 64.455 ;
      RECT 41.865 99.795 48.045 100.115 ;
      RECT 41.865 100.635 48.045 100.955 ;
      RECT 41.865 137.135 48.045 137.455 ;
      RECT 41.865 172.795 48.045 173.115 ;
      RECT 45.195 9.845 51.375 10.165 ;
      RECT 45.195 27.635 51.375 27.955 ;
      RECT 45.195 63.295 51.375 63.615 ;
      RECT 45.195 136.295 51.375 136.615 ;
      RECT 45.195 154.545 51.375 154.865 ;
      RECT 45.195 155.385 51.375 155.705 ;
      RECT 48.525 26.795 54.705 27.115 ;
      RECT 48.525 45.045 54.705 45.365 ;
      RECT 48.525 45.885 54.705 46.205 ;
      RECT 48.525 64.135 54.705 64.455 ;
      RECT 48.525 82.385 54.705 82.705 ;
      RECT 48.525 100.635 54.705 100.955 ;
      RECT 48.525 118.885 54.705 119.205 ;
      RECT 48.525 137.135 54.705 137.455 ;
      RECT 48.525 172.795 54.705 173.115 ;
      RECT 51.855 9.845 58.035 10.165 ;
      RECT 51.855 27.635 58.035 27.955 ;
      RECT 51.855 63.295 58.035 63.615 ;
      RECT 51.855 81.545 58.035 81.865 ;
      RECT 51.855 99.795 58.035 100.115 ;
      RECT 51.855 118.045 58.035 118.365 ;
      RECT 51.855 136.295 58.035 136.615 ;
      RECT 51.855 154.545 58.035 154.865 ;
      RECT 51.855 155.385 58.035 155.705 ;
      RECT 55.185 26.795 61.365 27.115 ;
      RECT 55.185 45.045 61.365 45.365 ;
      RECT 55.185 45.885 61.365 46.205 ;
      RECT 55.185 64.135 61.365 64.455 ;
      RECT 55.185 82.385 61.365 82.705 ;
      RECT 55.185 100.635 61.365 100.955 ;
      RECT 55.185 118.885 61.365 119.205 ;
      RECT 55.185 137.135 61.365 137.455 ;
      RECT 55.185 172.795 61.365 173.115 ;
      RECT 58.515 9.845 64.695 10.165 ;
      RECT 58.515 27.635 64.695 27.955 ;
      RECT 58.515 63.295 64.695 63.615 ;
      RECT 58.515 81.545 64.695 81.865 ;
      RECT 58.515 99.795 64.695 100.115 ;
      RECT 58.515 118.045 64.695 118.365 ;
      RECT 58.515 136.295 64.695 136.615 ;
      RECT 58.515 154.545 64.695 154.865 ;
      RECT 58.515 155.385 64.695 155.705 ;
    LAYER met3 ;
      RECT -28.670 118.880 -28.070 137.460 ;
      RECT -27.370 26.790 -26.770 45.370 ;
      RECT -26.070 44.580 -25.470 63.160 ;
      RECT -24.770 137.590 -24.170 155.710 ;
      RECT -23.470 62.370 -22.870 81.870 ;
      RECT -22.170 64.130 -21.570 82.710 ;
      RECT -20.870 99.790 -20.270 118.370 ;
      RECT -19.570 100.630 -18.970 119.670 ;
      RECT -18.270 82.840 -17.670 101.420 ;
      RECT -16.970 101.550 -16.370 120.130 ;
      RECT -15.670 45.880 -15.070 64.920 ;
      RECT -14.370 65.050 -13.770 83.630 ;
      RECT -13.070 26.330 -12.470 44.450 ;
      RECT -11.770 27.630 -11.170 46.670 ;
      RECT -10.470 46.800 -9.870 65.840 ;
      RECT -9.170 65.970 -8.570 84.090 ;
      RECT -7.870 84.220 -7.270 102.340 ;
      RECT -6.570 102.470 -5.970 120.590 ;
      RECT -5.270 120.720 -4.670 138.380 ;
      RECT -3.970 154.540 -3.370 172.200 ;
  END
END bg_rratio

END LIBRARY
