VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bg_rratio
  CLASS BLOCK ;
  FOREIGN bg_rratio ;
  ORIGIN 23.610 18.810 ;
  SIZE 89.945 BY 391.220 ;
  PIN R1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -23.610 299.980 -23.010 300.300 ;
    END
  END R1
  PIN R2P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT -23.610 335.340 -23.010 335.660 ;
    END
  END R2P
  PIN VSS
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 30.050 371.785 32.050 372.285 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT -4.110 -18.685 66.210 -18.185 ;
      RECT -4.110 -18.185 -3.610 371.785 ;
      RECT -4.110 371.785 66.210 372.285 ;
      RECT -2.865 -17.420 2.865 -15.260 ;
      RECT -2.865 15.260 2.865 17.420 ;
      RECT -2.865 17.940 2.865 20.100 ;
      RECT -2.865 50.620 2.865 52.780 ;
      RECT -2.865 53.300 2.865 55.460 ;
      RECT -2.865 85.980 2.865 88.140 ;
      RECT -2.865 88.660 2.865 90.820 ;
      RECT -2.865 121.340 2.865 123.500 ;
      RECT -2.865 124.020 2.865 126.180 ;
      RECT -2.865 156.700 2.865 158.860 ;
      RECT -2.865 159.380 2.865 161.540 ;
      RECT -2.865 192.060 2.865 194.220 ;
      RECT -2.865 194.740 2.865 196.900 ;
      RECT -2.865 227.420 2.865 229.580 ;
      RECT -2.865 230.100 2.865 232.260 ;
      RECT -2.865 262.780 2.865 264.940 ;
      RECT -2.865 265.460 2.865 267.620 ;
      RECT -2.865 298.140 2.865 300.300 ;
      RECT -2.865 300.820 2.865 302.980 ;
      RECT -2.865 333.500 2.865 335.660 ;
      RECT -2.865 336.180 2.865 338.340 ;
      RECT -2.865 368.860 2.865 371.020 ;
      RECT 3.345 -17.420 9.075 -15.260 ;
      RECT 3.345 15.260 9.075 17.420 ;
      RECT 3.345 17.940 9.075 20.100 ;
      RECT 3.345 50.620 9.075 52.780 ;
      RECT 3.345 53.300 9.075 55.460 ;
      RECT 3.345 85.980 9.075 88.140 ;
      RECT 3.345 88.660 9.075 90.820 ;
      RECT 3.345 121.340 9.075 123.500 ;
      RECT 3.345 124.020 9.075 126.180 ;
      RECT 3.345 156.700 9.075 158.860 ;
      RECT 3.345 159.380 9.075 161.540 ;
      RECT 3.345 192.060 9.075 194.220 ;
      RECT 3.345 194.740 9.075 196.900 ;
      RECT 3.345 227.420 9.075 229.580 ;
      RECT 3.345 230.100 9.075 232.260 ;
      RECT 3.345 262.780 9.075 264.940 ;
      RECT 3.345 265.460 9.075 267.620 ;
      RECT 3.345 298.140 9.075 300.300 ;
      RECT 3.345 300.820 9.075 302.980 ;
      RECT 3.345 333.500 9.075 335.660 ;
      RECT 3.345 336.180 9.075 338.340 ;
      RECT 3.345 368.860 9.075 371.020 ;
      RECT 9.555 -17.420 15.285 -15.260 ;
      RECT 9.555 15.260 15.285 17.420 ;
      RECT 9.555 17.940 15.285 20.100 ;
      RECT 9.555 50.620 15.285 52.780 ;
      RECT 9.555 53.300 15.285 55.460 ;
      RECT 9.555 85.980 15.285 88.140 ;
      RECT 9.555 88.660 15.285 90.820 ;
      RECT 9.555 121.340 15.285 123.500 ;
      RECT 9.555 124.020 15.285 126.180 ;
      RECT 9.555 156.700 15.285 158.860 ;
      RECT 9.555 159.380 15.285 161.540 ;
      RECT 9.555 192.060 15.285 194.220 ;
      RECT 9.555 194.740 15.285 196.900 ;
      RECT 9.555 227.420 15.285 229.580 ;
      RECT 9.555 230.100 15.285 232.260 ;
      RECT 9.555 262.780 15.285 264.940 ;
      RECT 9.555 265.460 15.285 267.620 ;
      RECT 9.555 298.140 15.285 300.300 ;
      RECT 9.555 300.820 15.285 302.980 ;
      RECT 9.555 333.500 15.285 335.660 ;
      RECT 9.555 336.180 15.285 338.340 ;
      RECT 9.555 368.860 15.285 371.020 ;
      RECT 15.765 -17.420 21.495 -15.260 ;
      RECT 15.765 15.260 21.495 17.420 ;
      RECT 15.765 17.940 21.495 20.100 ;
      RECT 15.765 50.620 21.495 52.780 ;
      RECT 15.765 53.300 21.495 55.460 ;
      RECT 15.765 85.980 21.495 88.140 ;
      RECT 15.765 88.660 21.495 90.820 ;
      RECT 15.765 121.340 21.495 123.500 ;
      RECT 15.765 124.020 21.495 126.180 ;
      RECT 15.765 156.700 21.495 158.860 ;
      RECT 15.765 159.380 21.495 161.540 ;
      RECT 15.765 192.060 21.495 194.220 ;
      RECT 15.765 194.740 21.495 196.900 ;
      RECT 15.765 227.420 21.495 229.580 ;
      RECT 15.765 230.100 21.495 232.260 ;
      RECT 15.765 262.780 21.495 264.940 ;
      RECT 15.765 265.460 21.495 267.620 ;
      RECT 15.765 298.140 21.495 300.300 ;
      RECT 15.765 300.820 21.495 302.980 ;
      RECT 15.765 333.500 21.495 335.660 ;
      RECT 15.765 336.180 21.495 338.340 ;
      RECT 15.765 368.860 21.495 371.020 ;
      RECT 21.975 -17.420 27.705 -15.260 ;
      RECT 21.975 15.260 27.705 17.420 ;
      RECT 21.975 17.940 27.705 20.100 ;
      RECT 21.975 50.620 27.705 52.780 ;
      RECT 21.975 53.300 27.705 55.460 ;
      RECT 21.975 85.980 27.705 88.140 ;
      RECT 21.975 88.660 27.705 90.820 ;
      RECT 21.975 121.340 27.705 123.500 ;
      RECT 21.975 124.020 27.705 126.180 ;
      RECT 21.975 156.700 27.705 158.860 ;
      RECT 21.975 159.380 27.705 161.540 ;
      RECT 21.975 192.060 27.705 194.220 ;
      RECT 21.975 194.740 27.705 196.900 ;
      RECT 21.975 227.420 27.705 229.580 ;
      RECT 21.975 230.100 27.705 232.260 ;
      RECT 21.975 262.780 27.705 264.940 ;
      RECT 21.975 265.460 27.705 267.620 ;
      RECT 21.975 298.140 27.705 300.300 ;
      RECT 21.975 300.820 27.705 302.980 ;
      RECT 21.975 333.500 27.705 335.660 ;
      RECT 21.975 336.180 27.705 338.340 ;
      RECT 21.975 368.860 27.705 371.020 ;
      RECT 28.185 -17.420 33.915 -15.260 ;
      RECT 28.185 15.260 33.915 17.420 ;
      RECT 28.185 17.940 33.915 20.100 ;
      RECT 28.185 50.620 33.915 52.780 ;
      RECT 28.185 53.300 33.915 55.460 ;
      RECT 28.185 85.980 33.915 88.140 ;
      RECT 28.185 88.660 33.915 90.820 ;
      RECT 28.185 121.340 33.915 123.500 ;
      RECT 28.185 124.020 33.915 126.180 ;
      RECT 28.185 156.700 33.915 158.860 ;
      RECT 28.185 159.380 33.915 161.540 ;
      RECT 28.185 192.060 33.915 194.220 ;
      RECT 28.185 194.740 33.915 196.900 ;
      RECT 28.185 227.420 33.915 229.580 ;
      RECT 28.185 230.100 33.915 232.260 ;
      RECT 28.185 262.780 33.915 264.940 ;
      RECT 28.185 265.460 33.915 267.620 ;
      RECT 28.185 298.140 33.915 300.300 ;
      RECT 28.185 300.820 33.915 302.980 ;
      RECT 28.185 333.500 33.915 335.660 ;
      RECT 28.185 336.180 33.915 338.340 ;
      RECT 28.185 368.860 33.915 371.020 ;
      RECT 34.395 -17.420 40.125 -15.260 ;
      RECT 34.395 15.260 40.125 17.420 ;
      RECT 34.395 17.940 40.125 20.100 ;
      RECT 34.395 50.620 40.125 52.780 ;
      RECT 34.395 53.300 40.125 55.460 ;
      RECT 34.395 85.980 40.125 88.140 ;
      RECT 34.395 88.660 40.125 90.820 ;
      RECT 34.395 121.340 40.125 123.500 ;
      RECT 34.395 124.020 40.125 126.180 ;
      RECT 34.395 156.700 40.125 158.860 ;
      RECT 34.395 159.380 40.125 161.540 ;
      RECT 34.395 192.060 40.125 194.220 ;
      RECT 34.395 194.740 40.125 196.900 ;
      RECT 34.395 227.420 40.125 229.580 ;
      RECT 34.395 230.100 40.125 232.260 ;
      RECT 34.395 262.780 40.125 264.940 ;
      RECT 34.395 265.460 40.125 267.620 ;
      RECT 34.395 298.140 40.125 300.300 ;
      RECT 34.395 300.820 40.125 302.980 ;
      RECT 34.395 333.500 40.125 335.660 ;
      RECT 34.395 336.180 40.125 338.340 ;
      RECT 34.395 368.860 40.125 371.020 ;
      RECT 40.605 -17.420 46.335 -15.260 ;
      RECT 40.605 15.260 46.335 17.420 ;
      RECT 40.605 17.940 46.335 20.100 ;
      RECT 40.605 50.620 46.335 52.780 ;
      RECT 40.605 53.300 46.335 55.460 ;
      RECT 40.605 85.980 46.335 88.140 ;
      RECT 40.605 88.660 46.335 90.820 ;
      RECT 40.605 121.340 46.335 123.500 ;
      RECT 40.605 124.020 46.335 126.180 ;
      RECT 40.605 156.700 46.335 158.860 ;
      RECT 40.605 159.380 46.335 161.540 ;
      RECT 40.605 192.060 46.335 194.220 ;
      RECT 40.605 194.740 46.335 196.900 ;
      RECT 40.605 227.420 46.335 229.580 ;
      RECT 40.605 230.100 46.335 232.260 ;
      RECT 40.605 262.780 46.335 264.940 ;
      RECT 40.605 265.460 46.335 267.620 ;
      RECT 40.605 298.140 46.335 300.300 ;
      RECT 40.605 300.820 46.335 302.980 ;
      RECT 40.605 333.500 46.335 335.660 ;
      RECT 40.605 336.180 46.335 338.340 ;
      RECT 40.605 368.860 46.335 371.020 ;
      RECT 46.815 -17.420 52.545 -15.260 ;
      RECT 46.815 15.260 52.545 17.420 ;
      RECT 46.815 17.940 52.545 20.100 ;
      RECT 46.815 50.620 52.545 52.780 ;
      RECT 46.815 53.300 52.545 55.460 ;
      RECT 46.815 85.980 52.545 88.140 ;
      RECT 46.815 88.660 52.545 90.820 ;
      RECT 46.815 121.340 52.545 123.500 ;
      RECT 46.815 124.020 52.545 126.180 ;
      RECT 46.815 156.700 52.545 158.860 ;
      RECT 46.815 159.380 52.545 161.540 ;
      RECT 46.815 192.060 52.545 194.220 ;
      RECT 46.815 194.740 52.545 196.900 ;
      RECT 46.815 227.420 52.545 229.580 ;
      RECT 46.815 230.100 52.545 232.260 ;
      RECT 46.815 262.780 52.545 264.940 ;
      RECT 46.815 265.460 52.545 267.620 ;
      RECT 46.815 298.140 52.545 300.300 ;
      RECT 46.815 300.820 52.545 302.980 ;
      RECT 46.815 333.500 52.545 335.660 ;
      RECT 46.815 336.180 52.545 338.340 ;
      RECT 46.815 368.860 52.545 371.020 ;
      RECT 53.025 -17.420 58.755 -15.260 ;
      RECT 53.025 15.260 58.755 17.420 ;
      RECT 53.025 17.940 58.755 20.100 ;
      RECT 53.025 50.620 58.755 52.780 ;
      RECT 53.025 53.300 58.755 55.460 ;
      RECT 53.025 85.980 58.755 88.140 ;
      RECT 53.025 88.660 58.755 90.820 ;
      RECT 53.025 121.340 58.755 123.500 ;
      RECT 53.025 124.020 58.755 126.180 ;
      RECT 53.025 156.700 58.755 158.860 ;
      RECT 53.025 159.380 58.755 161.540 ;
      RECT 53.025 192.060 58.755 194.220 ;
      RECT 53.025 194.740 58.755 196.900 ;
      RECT 53.025 227.420 58.755 229.580 ;
      RECT 53.025 230.100 58.755 232.260 ;
      RECT 53.025 262.780 58.755 264.940 ;
      RECT 53.025 265.460 58.755 267.620 ;
      RECT 53.025 298.140 58.755 300.300 ;
      RECT 53.025 300.820 58.755 302.980 ;
      RECT 53.025 333.500 58.755 335.660 ;
      RECT 53.025 336.180 58.755 338.340 ;
      RECT 53.025 368.860 58.755 371.020 ;
      RECT 59.235 -17.420 64.965 -15.260 ;
      RECT 59.235 15.260 64.965 17.420 ;
      RECT 59.235 17.940 64.965 20.100 ;
      RECT 59.235 50.620 64.965 52.780 ;
      RECT 59.235 53.300 64.965 55.460 ;
      RECT 59.235 85.980 64.965 88.140 ;
      RECT 59.235 88.660 64.965 90.820 ;
      RECT 59.235 121.340 64.965 123.500 ;
      RECT 59.235 124.020 64.965 126.180 ;
      RECT 59.235 156.700 64.965 158.860 ;
      RECT 59.235 159.380 64.965 161.540 ;
      RECT 59.235 192.060 64.965 194.220 ;
      RECT 59.235 194.740 64.965 196.900 ;
      RECT 59.235 227.420 64.965 229.580 ;
      RECT 59.235 230.100 64.965 232.260 ;
      RECT 59.235 262.780 64.965 264.940 ;
      RECT 59.235 265.460 64.965 267.620 ;
      RECT 59.235 298.140 64.965 300.300 ;
      RECT 59.235 300.820 64.965 302.980 ;
      RECT 59.235 333.500 64.965 335.660 ;
      RECT 59.235 336.180 64.965 338.340 ;
      RECT 59.235 368.860 64.965 371.020 ;
      RECT 65.710 -18.185 66.210 371.785 ;
    LAYER met1 ;
      RECT -4.110 -18.685 66.210 -18.185 ;
      RECT -4.110 -18.185 -3.610 371.785 ;
      RECT -4.110 371.785 30.050 372.285 ;
      RECT -2.865 -17.420 2.865 -0.140 ;
      RECT -2.865 0.140 2.865 17.420 ;
      RECT -2.865 17.940 2.865 35.220 ;
      RECT -2.865 35.500 2.865 52.780 ;
      RECT -2.865 53.300 2.865 70.580 ;
      RECT -2.865 70.860 2.865 88.140 ;
      RECT -2.865 88.660 2.865 105.940 ;
      RECT -2.865 106.220 2.865 123.500 ;
      RECT -2.865 124.020 2.865 141.300 ;
      RECT -2.865 141.580 2.865 158.860 ;
      RECT -2.865 159.380 2.865 176.660 ;
      RECT -2.865 176.940 2.865 194.220 ;
      RECT -2.865 194.740 2.865 212.020 ;
      RECT -2.865 212.300 2.865 229.580 ;
      RECT -2.865 230.100 2.865 247.380 ;
      RECT -2.865 247.660 2.865 264.940 ;
      RECT -2.865 265.460 2.865 282.740 ;
      RECT -2.865 283.020 2.865 300.300 ;
      RECT -2.865 300.820 2.865 318.100 ;
      RECT -2.865 318.380 2.865 335.660 ;
      RECT -2.865 336.180 2.865 353.460 ;
      RECT -2.865 353.740 2.865 371.020 ;
      RECT 3.345 -17.420 9.075 -0.140 ;
      RECT 3.345 0.140 9.075 17.420 ;
      RECT 3.345 17.940 9.075 35.220 ;
      RECT 3.345 35.500 9.075 52.780 ;
      RECT 3.345 53.300 9.075 70.580 ;
      RECT 3.345 70.860 9.075 88.140 ;
      RECT 3.345 88.660 9.075 105.940 ;
      RECT 3.345 106.220 9.075 123.500 ;
      RECT 3.345 124.020 9.075 141.300 ;
      RECT 3.345 141.580 9.075 158.860 ;
      RECT 3.345 159.380 9.075 176.660 ;
      RECT 3.345 176.940 9.075 194.220 ;
      RECT 3.345 194.740 9.075 212.020 ;
      RECT 3.345 212.300 9.075 229.580 ;
      RECT 3.345 230.100 9.075 247.380 ;
      RECT 3.345 247.660 9.075 264.940 ;
      RECT 3.345 265.460 9.075 282.740 ;
      RECT 3.345 283.020 9.075 300.300 ;
      RECT 3.345 300.820 9.075 318.100 ;
      RECT 3.345 318.380 9.075 335.660 ;
      RECT 3.345 336.180 9.075 353.460 ;
      RECT 3.345 353.740 9.075 371.020 ;
      RECT 9.555 -17.420 15.285 -0.140 ;
      RECT 9.555 0.140 15.285 17.420 ;
      RECT 9.555 17.940 15.285 35.220 ;
      RECT 9.555 35.500 15.285 52.780 ;
      RECT 9.555 53.300 15.285 70.580 ;
      RECT 9.555 70.860 15.285 88.140 ;
      RECT 9.555 88.660 15.285 105.940 ;
      RECT 9.555 106.220 15.285 123.500 ;
      RECT 9.555 124.020 15.285 141.300 ;
      RECT 9.555 141.580 15.285 158.860 ;
      RECT 9.555 159.380 15.285 176.660 ;
      RECT 9.555 176.940 15.285 194.220 ;
      RECT 9.555 194.740 15.285 212.020 ;
      RECT 9.555 212.300 15.285 229.580 ;
      RECT 9.555 230.100 15.285 247.380 ;
      RECT 9.555 247.660 15.285 264.940 ;
      RECT 9.555 265.460 15.285 282.740 ;
      RECT 9.555 283.020 15.285 300.300 ;
      RECT 9.555 300.820 15.285 318.100 ;
      RECT 9.555 318.380 15.285 335.660 ;
      RECT 9.555 336.180 15.285 353.460 ;
      RECT 9.555 353.740 15.285 371.020 ;
      RECT 15.765 -17.420 21.495 -0.140 ;
      RECT 15.765 0.140 21.495 17.420 ;
      RECT 15.765 17.940 21.495 35.220 ;
      RECT 15.765 35.500 21.495 52.780 ;
      RECT 15.765 53.300 21.495 70.580 ;
      RECT 15.765 70.860 21.495 88.140 ;
      RECT 15.765 88.660 21.495 105.940 ;
      RECT 15.765 106.220 21.495 123.500 ;
      RECT 15.765 124.020 21.495 141.300 ;
      RECT 15.765 141.580 21.495 158.860 ;
      RECT 15.765 159.380 21.495 176.660 ;
      RECT 15.765 176.940 21.495 194.220 ;
      RECT 15.765 194.740 21.495 212.020 ;
      RECT 15.765 212.300 21.495 229.580 ;
      RECT 15.765 230.100 21.495 247.380 ;
      RECT 15.765 247.660 21.495 264.940 ;
      RECT 15.765 265.460 21.495 282.740 ;
      RECT 15.765 283.020 21.495 300.300 ;
      RECT 15.765 300.820 21.495 318.100 ;
      RECT 15.765 318.380 21.495 335.660 ;
      RECT 15.765 336.180 21.495 353.460 ;
      RECT 15.765 353.740 21.495 371.020 ;
      RECT 21.975 -17.420 27.705 -0.140 ;
      RECT 21.975 0.140 27.705 17.420 ;
      RECT 21.975 17.940 27.705 35.220 ;
      RECT 21.975 35.500 27.705 52.780 ;
      RECT 21.975 53.300 27.705 70.580 ;
      RECT 21.975 70.860 27.705 88.140 ;
      RECT 21.975 88.660 27.705 105.940 ;
      RECT 21.975 106.220 27.705 123.500 ;
      RECT 21.975 124.020 27.705 141.300 ;
      RECT 21.975 141.580 27.705 158.860 ;
      RECT 21.975 159.380 27.705 176.660 ;
      RECT 21.975 176.940 27.705 194.220 ;
      RECT 21.975 194.740 27.705 212.020 ;
      RECT 21.975 212.300 27.705 229.580 ;
      RECT 21.975 230.100 27.705 247.380 ;
      RECT 21.975 247.660 27.705 264.940 ;
      RECT 21.975 265.460 27.705 282.740 ;
      RECT 21.975 283.020 27.705 300.300 ;
      RECT 21.975 300.820 27.705 318.100 ;
      RECT 21.975 318.380 27.705 335.660 ;
      RECT 21.975 336.180 27.705 353.460 ;
      RECT 21.975 353.740 27.705 371.020 ;
      RECT 28.185 -17.420 33.915 -0.140 ;
      RECT 28.185 0.140 33.915 17.420 ;
      RECT 28.185 17.940 33.915 35.220 ;
      RECT 28.185 35.500 33.915 52.780 ;
      RECT 28.185 53.300 33.915 70.580 ;
      RECT 28.185 70.860 33.915 88.140 ;
      RECT 28.185 88.660 33.915 105.940 ;
      RECT 28.185 106.220 33.915 123.500 ;
      RECT 28.185 124.020 33.915 141.300 ;
      RECT 28.185 141.580 33.915 158.860 ;
      RECT 28.185 159.380 33.915 176.660 ;
      RECT 28.185 176.940 33.915 194.220 ;
      RECT 28.185 194.740 33.915 212.020 ;
      RECT 28.185 212.300 33.915 229.580 ;
      RECT 28.185 230.100 33.915 247.380 ;
      RECT 28.185 247.660 33.915 264.940 ;
      RECT 28.185 265.460 33.915 282.740 ;
      RECT 28.185 283.020 33.915 300.300 ;
      RECT 28.185 300.820 33.915 318.100 ;
      RECT 28.185 318.380 33.915 335.660 ;
      RECT 28.185 336.180 33.915 353.460 ;
      RECT 28.185 353.740 33.915 371.020 ;
      RECT 32.050 371.785 66.210 372.285 ;
      RECT 34.395 -17.420 40.125 -0.140 ;
      RECT 34.395 0.140 40.125 17.420 ;
      RECT 34.395 17.940 40.125 35.220 ;
      RECT 34.395 35.500 40.125 52.780 ;
      RECT 34.395 53.300 40.125 70.580 ;
      RECT 34.395 70.860 40.125 88.140 ;
      RECT 34.395 88.660 40.125 105.940 ;
      RECT 34.395 106.220 40.125 123.500 ;
      RECT 34.395 124.020 40.125 141.300 ;
      RECT 34.395 141.580 40.125 158.860 ;
      RECT 34.395 159.380 40.125 176.660 ;
      RECT 34.395 176.940 40.125 194.220 ;
      RECT 34.395 194.740 40.125 212.020 ;
      RECT 34.395 212.300 40.125 229.580 ;
      RECT 34.395 230.100 40.125 247.380 ;
      RECT 34.395 247.660 40.125 264.940 ;
      RECT 34.395 265.460 40.125 282.740 ;
      RECT 34.395 283.020 40.125 300.300 ;
      RECT 34.395 300.820 40.125 318.100 ;
      RECT 34.395 318.380 40.125 335.660 ;
      RECT 34.395 336.180 40.125 353.460 ;
      RECT 34.395 353.740 40.125 371.020 ;
      RECT 40.605 -17.420 46.335 -0.140 ;
      RECT 40.605 0.140 46.335 17.420 ;
      RECT 40.605 17.940 46.335 35.220 ;
      RECT 40.605 35.500 46.335 52.780 ;
      RECT 40.605 53.300 46.335 70.580 ;
      RECT 40.605 70.860 46.335 88.140 ;
      RECT 40.605 88.660 46.335 105.940 ;
      RECT 40.605 106.220 46.335 123.500 ;
      RECT 40.605 124.020 46.335 141.300 ;
      RECT 40.605 141.580 46.335 158.860 ;
      RECT 40.605 159.380 46.335 176.660 ;
      RECT 40.605 176.940 46.335 194.220 ;
      RECT 40.605 194.740 46.335 212.020 ;
      RECT 40.605 212.300 46.335 229.580 ;
      RECT 40.605 230.100 46.335 247.380 ;
      RECT 40.605 247.660 46.335 264.940 ;
      RECT 40.605 265.460 46.335 282.740 ;
      RECT 40.605 283.020 46.335 300.300 ;
      RECT 40.605 300.820 46.335 318.100 ;
      RECT 40.605 318.380 46.335 335.660 ;
      RECT 40.605 336.180 46.335 353.460 ;
      RECT 40.605 353.740 46.335 371.020 ;
      RECT 46.815 -17.420 52.545 -0.140 ;
      RECT 46.815 0.140 52.545 17.420 ;
      RECT 46.815 17.940 52.545 35.220 ;
      RECT 46.815 35.500 52.545 52.780 ;
      RECT 46.815 53.300 52.545 70.580 ;
      RECT 46.815 70.860 52.545 88.140 ;
      RECT 46.815 88.660 52.545 105.940 ;
      RECT 46.815 106.220 52.545 123.500 ;
      RECT 46.815 124.020 52.545 141.300 ;
      RECT 46.815 141.580 52.545 158.860 ;
      RECT 46.815 159.380 52.545 176.660 ;
      RECT 46.815 176.940 52.545 194.220 ;
      RECT 46.815 194.740 52.545 212.020 ;
      RECT 46.815 212.300 52.545 229.580 ;
      RECT 46.815 230.100 52.545 247.380 ;
      RECT 46.815 247.660 52.545 264.940 ;
      RECT 46.815 265.460 52.545 282.740 ;
      RECT 46.815 283.020 52.545 300.300 ;
      RECT 46.815 300.820 52.545 318.100 ;
      RECT 46.815 318.380 52.545 335.660 ;
      RECT 46.815 336.180 52.545 353.460 ;
      RECT 46.815 353.740 52.545 371.020 ;
      RECT 53.025 -17.420 58.755 -0.140 ;
      RECT 53.025 0.140 58.755 17.420 ;
      RECT 53.025 17.940 58.755 35.220 ;
      RECT 53.025 35.500 58.755 52.780 ;
      RECT 53.025 53.300 58.755 70.580 ;
      RECT 53.025 70.860 58.755 88.140 ;
      RECT 53.025 88.660 58.755 105.940 ;
      RECT 53.025 106.220 58.755 123.500 ;
      RECT 53.025 124.020 58.755 141.300 ;
      RECT 53.025 141.580 58.755 158.860 ;
      RECT 53.025 159.380 58.755 176.660 ;
      RECT 53.025 176.940 58.755 194.220 ;
      RECT 53.025 194.740 58.755 212.020 ;
      RECT 53.025 212.300 58.755 229.580 ;
      RECT 53.025 230.100 58.755 247.380 ;
      RECT 53.025 247.660 58.755 264.940 ;
      RECT 53.025 265.460 58.755 282.740 ;
      RECT 53.025 283.020 58.755 300.300 ;
      RECT 53.025 300.820 58.755 318.100 ;
      RECT 53.025 318.380 58.755 335.660 ;
      RECT 53.025 336.180 58.755 353.460 ;
      RECT 53.025 353.740 58.755 371.020 ;
      RECT 59.235 -17.420 64.965 -0.140 ;
      RECT 59.235 0.140 64.965 17.420 ;
      RECT 59.235 17.940 64.965 35.220 ;
      RECT 59.235 35.500 64.965 52.780 ;
      RECT 59.235 53.300 64.965 70.580 ;
      RECT 59.235 70.860 64.965 88.140 ;
      RECT 59.235 88.660 64.965 105.940 ;
      RECT 59.235 106.220 64.965 123.500 ;
      RECT 59.235 124.020 64.965 141.300 ;
      RECT 59.235 141.580 64.965 158.860 ;
      RECT 59.235 159.380 64.965 176.660 ;
      RECT 59.235 176.940 64.965 194.220 ;
      RECT 59.235 194.740 64.965 212.020 ;
      RECT 59.235 212.300 64.965 229.580 ;
      RECT 59.235 230.100 64.965 247.380 ;
      RECT 59.235 247.660 64.965 264.940 ;
      RECT 59.235 265.460 64.965 282.740 ;
      RECT 59.235 283.020 64.965 300.300 ;
      RECT 59.235 300.820 64.965 318.100 ;
      RECT 59.235 318.380 64.965 335.660 ;
      RECT 59.235 336.180 64.965 353.460 ;
      RECT 59.235 353.740 64.965 371.020 ;
      RECT 65.710 -18.185 66.210 371.785 ;
    LAYER met2 ;
      RECT -23.010 299.980 21.495 300.300 ;
      RECT -23.010 335.340 15.285 335.660 ;
      RECT -22.310 299.520 9.075 299.840 ;
      RECT -22.310 334.880 58.755 335.200 ;
      RECT -21.010 17.940 9.075 18.260 ;
      RECT -21.010 53.300 58.755 53.620 ;
      RECT -19.710 87.820 9.075 88.140 ;
      RECT -19.710 123.180 52.545 123.500 ;
      RECT -18.410 88.660 9.075 88.980 ;
      RECT -18.410 124.020 58.755 124.340 ;
      RECT -17.110 158.540 9.075 158.860 ;
      RECT -17.110 193.900 58.755 194.220 ;
      RECT -15.810 159.380 9.075 159.700 ;
      RECT -15.810 194.740 58.755 195.060 ;
      RECT -14.510 229.260 9.075 229.580 ;
      RECT -14.510 264.620 58.755 264.940 ;
      RECT -13.210 230.100 15.285 230.420 ;
      RECT -13.210 265.460 58.755 265.780 ;
      RECT -11.910 158.080 15.285 158.400 ;
      RECT -11.910 193.440 46.335 193.760 ;
      RECT -10.610 192.980 21.495 193.300 ;
      RECT -10.610 228.800 52.545 229.120 ;
      RECT -9.310 228.340 15.285 228.660 ;
      RECT -9.310 264.160 33.915 264.480 ;
      RECT -8.010 263.700 9.075 264.020 ;
      RECT -8.010 299.060 46.335 299.380 ;
      RECT -6.710 87.360 21.495 87.680 ;
      RECT -6.710 122.720 58.755 123.040 ;
      RECT -5.410 122.260 33.915 122.580 ;
      RECT -5.410 157.620 52.545 157.940 ;
      RECT -4.110 -17.420 64.965 -17.100 ;
      RECT -4.110 17.100 64.965 17.420 ;
      RECT -4.110 18.400 64.965 18.720 ;
      RECT -4.110 52.460 64.965 52.780 ;
      RECT -4.110 53.760 64.965 54.080 ;
      RECT -4.110 86.900 64.965 87.220 ;
      RECT -4.110 89.120 64.965 89.440 ;
      RECT -4.110 121.800 64.965 122.120 ;
      RECT -4.110 124.480 64.965 124.800 ;
      RECT -4.110 157.160 64.965 157.480 ;
      RECT -4.110 159.840 64.965 160.160 ;
      RECT -4.110 192.520 64.965 192.840 ;
      RECT -4.110 195.200 64.965 195.520 ;
      RECT -4.110 227.880 64.965 228.200 ;
      RECT -4.110 230.560 64.965 230.880 ;
      RECT -4.110 263.240 64.965 263.560 ;
      RECT -4.110 265.920 64.965 266.240 ;
      RECT -4.110 298.600 64.965 298.920 ;
      RECT -4.110 300.820 64.965 301.140 ;
      RECT -4.110 334.420 64.965 334.740 ;
      RECT -4.110 336.180 64.965 336.500 ;
      RECT -4.110 370.700 64.965 371.020 ;
      RECT 3.345 52.000 15.285 52.320 ;
      RECT 3.345 54.220 15.285 54.540 ;
      RECT 3.345 121.340 15.285 121.660 ;
      RECT 3.345 124.940 21.495 125.260 ;
      RECT 3.345 192.060 15.285 192.380 ;
      RECT 3.345 195.660 21.495 195.980 ;
      RECT 3.345 231.020 33.915 231.340 ;
      RECT 3.345 266.380 15.285 266.700 ;
      RECT 9.555 17.940 21.495 18.260 ;
      RECT 9.555 87.820 27.705 88.140 ;
      RECT 9.555 88.660 21.495 88.980 ;
      RECT 9.555 125.400 52.545 125.720 ;
      RECT 9.555 159.380 27.705 159.700 ;
      RECT 9.555 196.120 52.545 196.440 ;
      RECT 9.555 263.700 21.495 264.020 ;
      RECT 9.555 299.520 27.705 299.840 ;
      RECT 9.555 301.280 21.495 301.600 ;
      RECT 15.765 52.000 27.705 52.320 ;
      RECT 15.765 54.220 46.335 54.540 ;
      RECT 15.765 121.340 27.705 121.660 ;
      RECT 15.765 158.540 27.705 158.860 ;
      RECT 15.765 160.300 46.335 160.620 ;
      RECT 15.765 229.260 27.705 229.580 ;
      RECT 15.765 230.100 27.705 230.420 ;
      RECT 15.765 266.380 46.335 266.700 ;
      RECT 15.765 335.340 27.705 335.660 ;
      RECT 21.975 17.940 33.915 18.260 ;
      RECT 21.975 54.680 33.915 55.000 ;
      RECT 21.975 88.660 40.125 88.980 ;
      RECT 21.975 124.940 33.915 125.260 ;
      RECT 21.975 192.980 33.915 193.300 ;
      RECT 21.975 195.660 33.915 195.980 ;
      RECT 21.975 263.700 40.125 264.020 ;
      RECT 21.975 266.840 33.915 267.160 ;
      RECT 21.975 301.280 33.915 301.600 ;
      RECT 28.185 52.000 40.125 52.320 ;
      RECT 28.185 87.820 40.125 88.140 ;
      RECT 28.185 89.580 58.755 89.900 ;
      RECT 28.185 158.540 40.125 158.860 ;
      RECT 28.185 159.380 40.125 159.700 ;
      RECT 28.185 229.260 40.125 229.580 ;
      RECT 28.185 299.980 40.125 300.300 ;
      RECT 28.185 335.340 40.125 335.660 ;
      RECT 34.395 17.940 46.335 18.260 ;
      RECT 34.395 54.680 52.545 55.000 ;
      RECT 34.395 122.260 46.335 122.580 ;
      RECT 34.395 124.940 46.335 125.260 ;
      RECT 34.395 192.980 52.545 193.300 ;
      RECT 34.395 195.660 46.335 195.980 ;
      RECT 34.395 230.100 46.335 230.420 ;
      RECT 34.395 266.840 52.545 267.160 ;
      RECT 34.395 301.280 46.335 301.600 ;
      RECT 40.605 52.000 52.545 52.320 ;
      RECT 40.605 88.660 52.545 88.980 ;
      RECT 40.605 158.540 58.755 158.860 ;
      RECT 40.605 229.260 58.755 229.580 ;
      RECT 40.605 264.160 52.545 264.480 ;
      RECT 40.605 335.340 52.545 335.660 ;
      RECT 46.815 87.820 58.755 88.140 ;
      RECT 46.815 159.380 58.755 159.700 ;
      RECT 46.815 230.100 58.755 230.420 ;
      RECT 46.815 299.980 58.755 300.300 ;
      RECT 46.815 301.280 58.755 301.600 ;
    LAYER met3 ;
      RECT -22.310 299.515 -21.710 335.205 ;
      RECT -21.010 17.935 -20.410 53.625 ;
      RECT -19.710 87.815 -19.110 123.505 ;
      RECT -18.410 88.655 -17.810 124.345 ;
      RECT -17.110 158.535 -16.510 194.225 ;
      RECT -15.810 159.375 -15.210 195.065 ;
      RECT -14.510 229.255 -13.910 264.945 ;
      RECT -13.210 230.095 -12.610 265.785 ;
      RECT -11.910 158.075 -11.310 193.765 ;
      RECT -10.610 192.975 -10.010 229.125 ;
      RECT -9.310 228.335 -8.710 264.485 ;
      RECT -8.010 263.695 -7.410 299.385 ;
      RECT -6.710 87.355 -6.110 123.045 ;
      RECT -5.410 122.255 -4.810 157.945 ;
  END
END bg_rratio

END LIBRARY
