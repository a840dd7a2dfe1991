VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bg_rout
  CLASS BLOCK ;
  FOREIGN bg_rout ;
  ORIGIN 5.410 18.810 ;
  SIZE 245.625 BY 108.340 ;
  PIN ROUT
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -5.410 52.460 -4.810 52.780 ;
    END
  END ROUT
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 116.990 88.905 118.990 89.405 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -4.110 -18.685 240.090 -18.185 ;
      RECT -4.110 -18.185 -3.610 88.905 ;
      RECT -4.110 88.905 239.590 89.405 ;
      RECT -2.865 -17.420 2.865 -15.260 ;
      RECT -2.865 15.260 2.865 17.420 ;
      RECT -2.865 17.940 2.865 20.100 ;
      RECT -2.865 50.620 2.865 52.780 ;
      RECT -2.865 53.300 2.865 55.460 ;
      RECT -2.865 85.980 2.865 88.140 ;
      RECT 3.345 -17.420 9.075 -15.260 ;
      RECT 3.345 15.260 9.075 17.420 ;
      RECT 3.345 17.940 9.075 20.100 ;
      RECT 3.345 50.620 9.075 52.780 ;
      RECT 3.345 53.300 9.075 55.460 ;
      RECT 3.345 85.980 9.075 88.140 ;
      RECT 9.555 -17.420 15.285 -15.260 ;
      RECT 9.555 15.260 15.285 17.420 ;
      RECT 9.555 17.940 15.285 20.100 ;
      RECT 9.555 50.620 15.285 52.780 ;
      RECT 9.555 53.300 15.285 55.460 ;
      RECT 9.555 85.980 15.285 88.140 ;
      RECT 15.765 -17.420 21.495 -15.260 ;
      RECT 15.765 15.260 21.495 17.420 ;
      RECT 15.765 17.940 21.495 20.100 ;
      RECT 15.765 50.620 21.495 52.780 ;
      RECT 15.765 53.300 21.495 55.460 ;
      RECT 15.765 85.980 21.495 88.140 ;
      RECT 21.975 -17.420 27.705 -15.260 ;
      RECT 21.975 15.260 27.705 17.420 ;
      RECT 21.975 17.940 27.705 20.100 ;
      RECT 21.975 50.620 27.705 52.780 ;
      RECT 21.975 53.300 27.705 55.460 ;
      RECT 21.975 85.980 27.705 88.140 ;
      RECT 28.185 -17.420 33.915 -15.260 ;
      RECT 28.185 15.260 33.915 17.420 ;
      RECT 28.185 17.940 33.915 20.100 ;
      RECT 28.185 50.620 33.915 52.780 ;
      RECT 28.185 53.300 33.915 55.460 ;
      RECT 28.185 85.980 33.915 88.140 ;
      RECT 34.395 -17.420 40.125 -15.260 ;
      RECT 34.395 15.260 40.125 17.420 ;
      RECT 34.395 17.940 40.125 20.100 ;
      RECT 34.395 50.620 40.125 52.780 ;
      RECT 34.395 53.300 40.125 55.460 ;
      RECT 34.395 85.980 40.125 88.140 ;
      RECT 40.605 -17.420 46.335 -15.260 ;
      RECT 40.605 15.260 46.335 17.420 ;
      RECT 40.605 17.940 46.335 20.100 ;
      RECT 40.605 50.620 46.335 52.780 ;
      RECT 40.605 53.300 46.335 55.460 ;
      RECT 40.605 85.980 46.335 88.140 ;
      RECT 46.815 -17.420 52.545 -15.260 ;
      RECT 46.815 15.260 52.545 17.420 ;
      RECT 46.815 17.940 52.545 20.100 ;
      RECT 46.815 50.620 52.545 52.780 ;
      RECT 46.815 53.300 52.545 55.460 ;
      RECT 46.815 85.980 52.545 88.140 ;
      RECT 53.025 -17.420 58.755 -15.260 ;
      RECT 53.025 15.260 58.755 17.420 ;
      RECT 53.025 17.940 58.755 20.100 ;
      RECT 53.025 50.620 58.755 52.780 ;
      RECT 53.025 53.300 58.755 55.460 ;
      RECT 53.025 85.980 58.755 88.140 ;
      RECT 59.235 -17.420 64.965 -15.260 ;
      RECT 59.235 15.260 64.965 17.420 ;
      RECT 59.235 17.940 64.965 20.100 ;
      RECT 59.235 50.620 64.965 52.780 ;
      RECT 59.235 53.300 64.965 55.460 ;
      RECT 59.235 85.980 64.965 88.140 ;
      RECT 65.445 -17.420 71.175 -15.260 ;
      RECT 65.445 15.260 71.175 17.420 ;
      RECT 65.445 17.940 71.175 20.100 ;
      RECT 65.445 50.620 71.175 52.780 ;
      RECT 65.445 53.300 71.175 55.460 ;
      RECT 65.445 85.980 71.175 88.140 ;
      RECT 71.655 -17.420 77.385 -15.260 ;
      RECT 71.655 15.260 77.385 17.420 ;
      RECT 71.655 17.940 77.385 20.100 ;
      RECT 71.655 50.620 77.385 52.780 ;
      RECT 71.655 53.300 77.385 55.460 ;
      RECT 71.655 85.980 77.385 88.140 ;
      RECT 77.865 -17.420 83.595 -15.260 ;
      RECT 77.865 15.260 83.595 17.420 ;
      RECT 77.865 17.940 83.595 20.100 ;
      RECT 77.865 50.620 83.595 52.780 ;
      RECT 77.865 53.300 83.595 55.460 ;
      RECT 77.865 85.980 83.595 88.140 ;
      RECT 84.075 -17.420 89.805 -15.260 ;
      RECT 84.075 15.260 89.805 17.420 ;
      RECT 84.075 17.940 89.805 20.100 ;
      RECT 84.075 50.620 89.805 52.780 ;
      RECT 84.075 53.300 89.805 55.460 ;
      RECT 84.075 85.980 89.805 88.140 ;
      RECT 90.285 -17.420 96.015 -15.260 ;
      RECT 90.285 15.260 96.015 17.420 ;
      RECT 90.285 17.940 96.015 20.100 ;
      RECT 90.285 50.620 96.015 52.780 ;
      RECT 90.285 53.300 96.015 55.460 ;
      RECT 90.285 85.980 96.015 88.140 ;
      RECT 96.495 -17.420 102.225 -15.260 ;
      RECT 96.495 15.260 102.225 17.420 ;
      RECT 96.495 17.940 102.225 20.100 ;
      RECT 96.495 50.620 102.225 52.780 ;
      RECT 96.495 53.300 102.225 55.460 ;
      RECT 96.495 85.980 102.225 88.140 ;
      RECT 102.705 -17.420 108.435 -15.260 ;
      RECT 102.705 15.260 108.435 17.420 ;
      RECT 102.705 17.940 108.435 20.100 ;
      RECT 102.705 50.620 108.435 52.780 ;
      RECT 102.705 53.300 108.435 55.460 ;
      RECT 102.705 85.980 108.435 88.140 ;
      RECT 108.915 -17.420 114.645 -15.260 ;
      RECT 108.915 15.260 114.645 17.420 ;
      RECT 108.915 17.940 114.645 20.100 ;
      RECT 108.915 50.620 114.645 52.780 ;
      RECT 108.915 53.300 114.645 55.460 ;
      RECT 108.915 85.980 114.645 88.140 ;
      RECT 115.125 -17.420 120.855 -15.260 ;
      RECT 115.125 15.260 120.855 17.420 ;
      RECT 115.125 17.940 120.855 20.100 ;
      RECT 115.125 50.620 120.855 52.780 ;
      RECT 115.125 53.300 120.855 55.460 ;
      RECT 115.125 85.980 120.855 88.140 ;
      RECT 121.335 -17.420 127.065 -15.260 ;
      RECT 121.335 15.260 127.065 17.420 ;
      RECT 121.335 17.940 127.065 20.100 ;
      RECT 121.335 50.620 127.065 52.780 ;
      RECT 121.335 53.300 127.065 55.460 ;
      RECT 121.335 85.980 127.065 88.140 ;
      RECT 127.545 -17.420 133.275 -15.260 ;
      RECT 127.545 15.260 133.275 17.420 ;
      RECT 127.545 17.940 133.275 20.100 ;
      RECT 127.545 50.620 133.275 52.780 ;
      RECT 127.545 53.300 133.275 55.460 ;
      RECT 127.545 85.980 133.275 88.140 ;
      RECT 133.755 -17.420 139.485 -15.260 ;
      RECT 133.755 15.260 139.485 17.420 ;
      RECT 133.755 17.940 139.485 20.100 ;
      RECT 133.755 50.620 139.485 52.780 ;
      RECT 133.755 53.300 139.485 55.460 ;
      RECT 133.755 85.980 139.485 88.140 ;
      RECT 139.965 -17.420 145.695 -15.260 ;
      RECT 139.965 15.260 145.695 17.420 ;
      RECT 139.965 17.940 145.695 20.100 ;
      RECT 139.965 50.620 145.695 52.780 ;
      RECT 139.965 53.300 145.695 55.460 ;
      RECT 139.965 85.980 145.695 88.140 ;
      RECT 146.175 -17.420 151.905 -15.260 ;
      RECT 146.175 15.260 151.905 17.420 ;
      RECT 146.175 17.940 151.905 20.100 ;
      RECT 146.175 50.620 151.905 52.780 ;
      RECT 146.175 53.300 151.905 55.460 ;
      RECT 146.175 85.980 151.905 88.140 ;
      RECT 152.385 -17.420 158.115 -15.260 ;
      RECT 152.385 15.260 158.115 17.420 ;
      RECT 152.385 17.940 158.115 20.100 ;
      RECT 152.385 50.620 158.115 52.780 ;
      RECT 152.385 53.300 158.115 55.460 ;
      RECT 152.385 85.980 158.115 88.140 ;
      RECT 158.595 -17.420 164.325 -15.260 ;
      RECT 158.595 15.260 164.325 17.420 ;
      RECT 158.595 17.940 164.325 20.100 ;
      RECT 158.595 50.620 164.325 52.780 ;
      RECT 158.595 53.300 164.325 55.460 ;
      RECT 158.595 85.980 164.325 88.140 ;
      RECT 164.805 -17.420 170.535 -15.260 ;
      RECT 164.805 15.260 170.535 17.420 ;
      RECT 164.805 17.940 170.535 20.100 ;
      RECT 164.805 50.620 170.535 52.780 ;
      RECT 164.805 53.300 170.535 55.460 ;
      RECT 164.805 85.980 170.535 88.140 ;
      RECT 171.015 -17.420 176.745 -15.260 ;
      RECT 171.015 15.260 176.745 17.420 ;
      RECT 171.015 17.940 176.745 20.100 ;
      RECT 171.015 50.620 176.745 52.780 ;
      RECT 171.015 53.300 176.745 55.460 ;
      RECT 171.015 85.980 176.745 88.140 ;
      RECT 177.225 -17.420 182.955 -15.260 ;
      RECT 177.225 15.260 182.955 17.420 ;
      RECT 177.225 17.940 182.955 20.100 ;
      RECT 177.225 50.620 182.955 52.780 ;
      RECT 177.225 53.300 182.955 55.460 ;
      RECT 177.225 85.980 182.955 88.140 ;
      RECT 183.435 -17.420 189.165 -15.260 ;
      RECT 183.435 15.260 189.165 17.420 ;
      RECT 183.435 17.940 189.165 20.100 ;
      RECT 183.435 50.620 189.165 52.780 ;
      RECT 183.435 53.300 189.165 55.460 ;
      RECT 183.435 85.980 189.165 88.140 ;
      RECT 189.645 -17.420 195.375 -15.260 ;
      RECT 189.645 15.260 195.375 17.420 ;
      RECT 189.645 17.940 195.375 20.100 ;
      RECT 189.645 50.620 195.375 52.780 ;
      RECT 189.645 53.300 195.375 55.460 ;
      RECT 189.645 85.980 195.375 88.140 ;
      RECT 195.855 -17.420 201.585 -15.260 ;
      RECT 195.855 15.260 201.585 17.420 ;
      RECT 195.855 17.940 201.585 20.100 ;
      RECT 195.855 50.620 201.585 52.780 ;
      RECT 195.855 53.300 201.585 55.460 ;
      RECT 195.855 85.980 201.585 88.140 ;
      RECT 202.065 -17.420 207.795 -15.260 ;
      RECT 202.065 15.260 207.795 17.420 ;
      RECT 202.065 17.940 207.795 20.100 ;
      RECT 202.065 50.620 207.795 52.780 ;
      RECT 202.065 53.300 207.795 55.460 ;
      RECT 202.065 85.980 207.795 88.140 ;
      RECT 208.275 -17.420 214.005 -15.260 ;
      RECT 208.275 15.260 214.005 17.420 ;
      RECT 208.275 17.940 214.005 20.100 ;
      RECT 208.275 50.620 214.005 52.780 ;
      RECT 208.275 53.300 214.005 55.460 ;
      RECT 208.275 85.980 214.005 88.140 ;
      RECT 214.485 -17.420 220.215 -15.260 ;
      RECT 214.485 15.260 220.215 17.420 ;
      RECT 214.485 17.940 220.215 20.100 ;
      RECT 214.485 50.620 220.215 52.780 ;
      RECT 214.485 53.300 220.215 55.460 ;
      RECT 214.485 85.980 220.215 88.140 ;
      RECT 220.695 -17.420 226.425 -15.260 ;
      RECT 220.695 15.260 226.425 17.420 ;
      RECT 220.695 17.940 226.425 20.100 ;
      RECT 220.695 50.620 226.425 52.780 ;
      RECT 220.695 53.300 226.425 55.460 ;
      RECT 220.695 85.980 226.425 88.140 ;
      RECT 226.905 -17.420 232.635 -15.260 ;
      RECT 226.905 15.260 232.635 17.420 ;
      RECT 226.905 17.940 232.635 20.100 ;
      RECT 226.905 50.620 232.635 52.780 ;
      RECT 226.905 53.300 232.635 55.460 ;
      RECT 226.905 85.980 232.635 88.140 ;
      RECT 233.115 -17.420 238.845 -15.260 ;
      RECT 233.115 15.260 238.845 17.420 ;
      RECT 233.115 17.940 238.845 20.100 ;
      RECT 233.115 50.620 238.845 52.780 ;
      RECT 233.115 53.300 238.845 55.460 ;
      RECT 233.115 85.980 238.845 88.140 ;
      RECT 239.590 -18.185 240.090 89.405 ;
    LAYER met1 ;
      RECT -4.110 -18.685 239.590 -18.185 ;
      RECT -4.110 -18.185 -3.610 89.405 ;
      RECT -3.610 88.905 116.990 89.405 ;
      RECT -2.865 -17.420 2.865 -0.140 ;
      RECT -2.865 0.140 2.865 17.420 ;
      RECT -2.865 17.940 2.865 35.220 ;
      RECT -2.865 35.500 2.865 52.780 ;
      RECT -2.865 53.300 2.865 70.580 ;
      RECT -2.865 70.860 2.865 88.140 ;
      RECT 3.345 -17.420 9.075 -0.140 ;
      RECT 3.345 0.140 9.075 17.420 ;
      RECT 3.345 17.940 9.075 35.220 ;
      RECT 3.345 35.500 9.075 52.780 ;
      RECT 3.345 53.300 9.075 70.580 ;
      RECT 3.345 70.860 9.075 88.140 ;
      RECT 9.555 -17.420 15.285 -0.140 ;
      RECT 9.555 0.140 15.285 17.420 ;
      RECT 9.555 17.940 15.285 35.220 ;
      RECT 9.555 35.500 15.285 52.780 ;
      RECT 9.555 53.300 15.285 70.580 ;
      RECT 9.555 70.860 15.285 88.140 ;
      RECT 15.765 -17.420 21.495 -0.140 ;
      RECT 15.765 0.140 21.495 17.420 ;
      RECT 15.765 17.940 21.495 35.220 ;
      RECT 15.765 35.500 21.495 52.780 ;
      RECT 15.765 53.300 21.495 70.580 ;
      RECT 15.765 70.860 21.495 88.140 ;
      RECT 21.975 -17.420 27.705 -0.140 ;
      RECT 21.975 0.140 27.705 17.420 ;
      RECT 21.975 17.940 27.705 35.220 ;
      RECT 21.975 35.500 27.705 52.780 ;
      RECT 21.975 53.300 27.705 70.580 ;
      RECT 21.975 70.860 27.705 88.140 ;
      RECT 28.185 -17.420 33.915 -0.140 ;
      RECT 28.185 0.140 33.915 17.420 ;
      RECT 28.185 17.940 33.915 35.220 ;
      RECT 28.185 35.500 33.915 52.780 ;
      RECT 28.185 53.300 33.915 70.580 ;
      RECT 28.185 70.860 33.915 88.140 ;
      RECT 34.395 -17.420 40.125 -0.140 ;
      RECT 34.395 0.140 40.125 17.420 ;
      RECT 34.395 17.940 40.125 35.220 ;
      RECT 34.395 35.500 40.125 52.780 ;
      RECT 34.395 53.300 40.125 70.580 ;
      RECT 34.395 70.860 40.125 88.140 ;
      RECT 40.605 -17.420 46.335 -0.140 ;
      RECT 40.605 0.140 46.335 17.420 ;
      RECT 40.605 17.940 46.335 35.220 ;
      RECT 40.605 35.500 46.335 52.780 ;
      RECT 40.605 53.300 46.335 70.580 ;
      RECT 40.605 70.860 46.335 88.140 ;
      RECT 46.815 -17.420 52.545 -0.140 ;
      RECT 46.815 0.140 52.545 17.420 ;
      RECT 46.815 17.940 52.545 35.220 ;
      RECT 46.815 35.500 52.545 52.780 ;
      RECT 46.815 53.300 52.545 70.580 ;
      RECT 46.815 70.860 52.545 88.140 ;
      RECT 53.025 -17.420 58.755 -0.140 ;
      RECT 53.025 0.140 58.755 17.420 ;
      RECT 53.025 17.940 58.755 35.220 ;
      RECT 53.025 35.500 58.755 52.780 ;
      RECT 53.025 53.300 58.755 70.580 ;
      RECT 53.025 70.860 58.755 88.140 ;
      RECT 59.235 -17.420 64.965 -0.140 ;
      RECT 59.235 0.140 64.965 17.420 ;
      RECT 59.235 17.940 64.965 35.220 ;
      RECT 59.235 35.500 64.965 52.780 ;
      RECT 59.235 53.300 64.965 70.580 ;
      RECT 59.235 70.860 64.965 88.140 ;
      RECT 65.445 -17.420 71.175 -0.140 ;
      RECT 65.445 0.140 71.175 17.420 ;
      RECT 65.445 17.940 71.175 35.220 ;
      RECT 65.445 35.500 71.175 52.780 ;
      RECT 65.445 53.300 71.175 70.580 ;
      RECT 65.445 70.860 71.175 88.140 ;
      RECT 71.655 -17.420 77.385 -0.140 ;
      RECT 71.655 0.140 77.385 17.420 ;
      RECT 71.655 17.940 77.385 35.220 ;
      RECT 71.655 35.500 77.385 52.780 ;
      RECT 71.655 53.300 77.385 70.580 ;
      RECT 71.655 70.860 77.385 88.140 ;
      RECT 77.865 -17.420 83.595 -0.140 ;
      RECT 77.865 0.140 83.595 17.420 ;
      RECT 77.865 17.940 83.595 35.220 ;
      RECT 77.865 35.500 83.595 52.780 ;
      RECT 77.865 53.300 83.595 70.580 ;
      RECT 77.865 70.860 83.595 88.140 ;
      RECT 84.075 -17.420 89.805 -0.140 ;
      RECT 84.075 0.140 89.805 17.420 ;
      RECT 84.075 17.940 89.805 35.220 ;
      RECT 84.075 35.500 89.805 52.780 ;
      RECT 84.075 53.300 89.805 70.580 ;
      RECT 84.075 70.860 89.805 88.140 ;
      RECT 90.285 -17.420 96.015 -0.140 ;
      RECT 90.285 0.140 96.015 17.420 ;
      RECT 90.285 17.940 96.015 35.220 ;
      RECT 90.285 35.500 96.015 52.780 ;
      RECT 90.285 53.300 96.015 70.580 ;
      RECT 90.285 70.860 96.015 88.140 ;
      RECT 96.495 -17.420 102.225 -0.140 ;
      RECT 96.495 0.140 102.225 17.420 ;
      RECT 96.495 17.940 102.225 35.220 ;
      RECT 96.495 35.500 102.225 52.780 ;
      RECT 96.495 53.300 102.225 70.580 ;
      RECT 96.495 70.860 102.225 88.140 ;
      RECT 102.705 -17.420 108.435 -0.140 ;
      RECT 102.705 0.140 108.435 17.420 ;
      RECT 102.705 17.940 108.435 35.220 ;
      RECT 102.705 35.500 108.435 52.780 ;
      RECT 102.705 53.300 108.435 70.580 ;
      RECT 102.705 70.860 108.435 88.140 ;
      RECT 108.915 -17.420 114.645 -0.140 ;
      RECT 108.915 0.140 114.645 17.420 ;
      RECT 108.915 17.940 114.645 35.220 ;
      RECT 108.915 35.500 114.645 52.780 ;
      RECT 108.915 53.300 114.645 70.580 ;
      RECT 108.915 70.860 114.645 88.140 ;
      RECT 115.125 -17.420 120.855 -0.140 ;
      RECT 115.125 0.140 120.855 17.420 ;
      RECT 115.125 17.940 120.855 35.220 ;
      RECT 115.125 35.500 120.855 52.780 ;
      RECT 115.125 53.300 120.855 70.580 ;
      RECT 115.125 70.860 120.855 88.140 ;
      RECT 118.990 88.905 239.590 89.405 ;
      RECT 121.335 -17.420 127.065 -0.140 ;
      RECT 121.335 0.140 127.065 17.420 ;
      RECT 121.335 17.940 127.065 35.220 ;
      RECT 121.335 35.500 127.065 52.780 ;
      RECT 121.335 53.300 127.065 70.580 ;
      RECT 121.335 70.860 127.065 88.140 ;
      RECT 127.545 -17.420 133.275 -0.140 ;
      RECT 127.545 0.140 133.275 17.420 ;
      RECT 127.545 17.940 133.275 35.220 ;
      RECT 127.545 35.500 133.275 52.780 ;
      RECT 127.545 53.300 133.275 70.580 ;
      RECT 127.545 70.860 133.275 88.140 ;
      RECT 133.755 -17.420 139.485 -0.140 ;
      RECT 133.755 0.140 139.485 17.420 ;
      RECT 133.755 17.940 139.485 35.220 ;
      RECT 133.755 35.500 139.485 52.780 ;
      RECT 133.755 53.300 139.485 70.580 ;
      RECT 133.755 70.860 139.485 88.140 ;
      RECT 139.965 -17.420 145.695 -0.140 ;
      RECT 139.965 0.140 145.695 17.420 ;
      RECT 139.965 17.940 145.695 35.220 ;
      RECT 139.965 35.500 145.695 52.780 ;
      RECT 139.965 53.300 145.695 70.580 ;
      RECT 139.965 70.860 145.695 88.140 ;
      RECT 146.175 -17.420 151.905 -0.140 ;
      RECT 146.175 0.140 151.905 17.420 ;
      RECT 146.175 17.940 151.905 35.220 ;
      RECT 146.175 35.500 151.905 52.780 ;
      RECT 146.175 53.300 151.905 70.580 ;
      RECT 146.175 70.860 151.905 88.140 ;
      RECT 152.385 -17.420 158.115 -0.140 ;
      RECT 152.385 0.140 158.115 17.420 ;
      RECT 152.385 17.940 158.115 35.220 ;
      RECT 152.385 35.500 158.115 52.780 ;
      RECT 152.385 53.300 158.115 70.580 ;
      RECT 152.385 70.860 158.115 88.140 ;
      RECT 158.595 -17.420 164.325 -0.140 ;
      RECT 158.595 0.140 164.325 17.420 ;
      RECT 158.595 17.940 164.325 35.220 ;
      RECT 158.595 35.500 164.325 52.780 ;
      RECT 158.595 53.300 164.325 70.580 ;
      RECT 158.595 70.860 164.325 88.140 ;
      RECT 164.805 -17.420 170.535 -0.140 ;
      RECT 164.805 0.140 170.535 17.420 ;
      RECT 164.805 17.940 170.535 35.220 ;
      RECT 164.805 35.500 170.535 52.780 ;
      RECT 164.805 53.300 170.535 70.580 ;
      RECT 164.805 70.860 170.535 88.140 ;
      RECT 171.015 -17.420 176.745 -0.140 ;
      RECT 171.015 0.140 176.745 17.420 ;
      RECT 171.015 17.940 176.745 35.220 ;
      RECT 171.015 35.500 176.745 52.780 ;
      RECT 171.015 53.300 176.745 70.580 ;
      RECT 171.015 70.860 176.745 88.140 ;
      RECT 177.225 -17.420 182.955 -0.140 ;
      RECT 177.225 0.140 182.955 17.420 ;
      RECT 177.225 17.940 182.955 35.220 ;
      RECT 177.225 35.500 182.955 52.780 ;
      RECT 177.225 53.300 182.955 70.580 ;
      RECT 177.225 70.860 182.955 88.140 ;
      RECT 183.435 -17.420 189.165 -0.140 ;
      RECT 183.435 0.140 189.165 17.420 ;
      RECT 183.435 17.940 189.165 35.220 ;
      RECT 183.435 35.500 189.165 52.780 ;
      RECT 183.435 53.300 189.165 70.580 ;
      RECT 183.435 70.860 189.165 88.140 ;
      RECT 189.645 -17.420 195.375 -0.140 ;
      RECT 189.645 0.140 195.375 17.420 ;
      RECT 189.645 17.940 195.375 35.220 ;
      RECT 189.645 35.500 195.375 52.780 ;
      RECT 189.645 53.300 195.375 70.580 ;
      RECT 189.645 70.860 195.375 88.140 ;
      RECT 195.855 -17.420 201.585 -0.140 ;
      RECT 195.855 0.140 201.585 17.420 ;
      RECT 195.855 17.940 201.585 35.220 ;
      RECT 195.855 35.500 201.585 52.780 ;
      RECT 195.855 53.300 201.585 70.580 ;
      RECT 195.855 70.860 201.585 88.140 ;
      RECT 202.065 -17.420 207.795 -0.140 ;
      RECT 202.065 0.140 207.795 17.420 ;
      RECT 202.065 17.940 207.795 35.220 ;
      RECT 202.065 35.500 207.795 52.780 ;
      RECT 202.065 53.300 207.795 70.580 ;
      RECT 202.065 70.860 207.795 88.140 ;
      RECT 208.275 -17.420 214.005 -0.140 ;
      RECT 208.275 0.140 214.005 17.420 ;
      RECT 208.275 17.940 214.005 35.220 ;
      RECT 208.275 35.500 214.005 52.780 ;
      RECT 208.275 53.300 214.005 70.580 ;
      RECT 208.275 70.860 214.005 88.140 ;
      RECT 214.485 -17.420 220.215 -0.140 ;
      RECT 214.485 0.140 220.215 17.420 ;
      RECT 214.485 17.940 220.215 35.220 ;
      RECT 214.485 35.500 220.215 52.780 ;
      RECT 214.485 53.300 220.215 70.580 ;
      RECT 214.485 70.860 220.215 88.140 ;
      RECT 220.695 -17.420 226.425 -0.140 ;
      RECT 220.695 0.140 226.425 17.420 ;
      RECT 220.695 17.940 226.425 35.220 ;
      RECT 220.695 35.500 226.425 52.780 ;
      RECT 220.695 53.300 226.425 70.580 ;
      RECT 220.695 70.860 226.425 88.140 ;
      RECT 226.905 -17.420 232.635 -0.140 ;
      RECT 226.905 0.140 232.635 17.420 ;
      RECT 226.905 17.940 232.635 35.220 ;
      RECT 226.905 35.500 232.635 52.780 ;
      RECT 226.905 53.300 232.635 70.580 ;
      RECT 226.905 70.860 232.635 88.140 ;
      RECT 233.115 -17.420 238.845 -0.140 ;
      RECT 233.115 0.140 238.845 17.420 ;
      RECT 233.115 17.940 238.845 35.220 ;
      RECT 233.115 35.500 238.845 52.780 ;
      RECT 233.115 53.300 238.845 70.580 ;
      RECT 233.115 70.860 238.845 88.140 ;
      RECT 239.590 -18.685 240.090 89.405 ;
    LAYER met2 ;
      RECT -4.810 52.460 9.075 52.780 ;
      RECT -4.110 -17.420 238.845 -17.100 ;
      RECT -4.110 17.100 238.845 17.420 ;
      RECT -4.110 17.940 238.845 18.260 ;
      RECT -4.110 52.000 238.845 52.320 ;
      RECT -4.110 53.300 238.845 53.620 ;
      RECT -4.110 87.820 238.845 88.140 ;
      RECT 3.345 18.400 15.285 18.720 ;
      RECT 9.555 52.460 21.495 52.780 ;
      RECT 15.765 18.400 27.705 18.720 ;
      RECT 21.975 52.460 33.915 52.780 ;
      RECT 28.185 18.400 40.125 18.720 ;
      RECT 34.395 52.460 46.335 52.780 ;
      RECT 40.605 18.400 52.545 18.720 ;
      RECT 46.815 52.460 58.755 52.780 ;
      RECT 53.025 18.400 64.965 18.720 ;
      RECT 59.235 52.460 71.175 52.780 ;
      RECT 65.445 18.400 77.385 18.720 ;
      RECT 71.655 52.460 83.595 52.780 ;
      RECT 77.865 18.400 89.805 18.720 ;
      RECT 84.075 52.460 96.015 52.780 ;
      RECT 90.285 18.400 102.225 18.720 ;
      RECT 96.495 52.460 108.435 52.780 ;
      RECT 102.705 18.400 114.645 18.720 ;
      RECT 108.915 52.460 120.855 52.780 ;
      RECT 115.125 18.400 127.065 18.720 ;
      RECT 121.335 52.460 133.275 52.780 ;
      RECT 127.545 18.400 139.485 18.720 ;
      RECT 133.755 52.460 145.695 52.780 ;
      RECT 139.965 18.400 151.905 18.720 ;
      RECT 146.175 52.460 158.115 52.780 ;
      RECT 152.385 18.400 164.325 18.720 ;
      RECT 158.595 52.460 170.535 52.780 ;
      RECT 164.805 18.400 176.745 18.720 ;
      RECT 171.015 52.460 182.955 52.780 ;
      RECT 177.225 18.400 189.165 18.720 ;
      RECT 183.435 52.460 195.375 52.780 ;
      RECT 189.645 18.400 201.585 18.720 ;
      RECT 195.855 52.460 207.795 52.780 ;
      RECT 202.065 18.400 214.005 18.720 ;
      RECT 208.275 52.460 220.215 52.780 ;
      RECT 214.485 18.400 226.425 18.720 ;
      RECT 220.695 52.460 232.635 52.780 ;
  END
END bg_rout

END LIBRARY
