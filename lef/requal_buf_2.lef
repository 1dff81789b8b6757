VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO requal_buf_2
  CLASS CORE ;
  FOREIGN requal_buf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 28.800 BY 25.200 ;
  SYMMETRY X Y ;
  SITE requal_site ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 24.000 28.800 25.200 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 28.800 1.200 ;
    END
  END VEE
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 215.239990 ;
    PORT
      LAYER Metal1 ;
        RECT 1.210 23.190 2.490 23.570 ;
        RECT 26.310 23.190 27.590 23.570 ;
        RECT 4.610 11.090 5.790 11.470 ;
        RECT 23.010 11.090 24.190 11.470 ;
        RECT 27.980 1.820 28.360 3.190 ;
      LAYER Metal2 ;
        RECT 2.110 11.470 2.490 23.570 ;
        RECT 26.310 11.470 26.690 23.570 ;
        RECT 2.110 11.090 4.990 11.470 ;
        RECT 23.810 11.090 26.690 11.470 ;
        RECT 2.110 2.810 2.490 11.090 ;
        RECT 26.310 2.810 26.690 11.090 ;
        RECT 27.980 2.260 28.360 3.190 ;
      LAYER Metal3 ;
        RECT 0.000 2.700 28.800 3.300 ;
    END
  END VBN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.130 13.930 4.510 14.000 ;
        RECT 4.130 13.690 11.825 13.930 ;
        RECT 4.130 13.620 4.510 13.690 ;
      LAYER Metal2 ;
        RECT 4.180 14.000 4.460 14.810 ;
        RECT 4.130 13.620 4.510 14.000 ;
        RECT 4.180 12.810 4.460 13.620 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 24.290 13.930 24.670 14.000 ;
        RECT 16.975 13.690 24.670 13.930 ;
        RECT 24.290 13.620 24.670 13.690 ;
      LAYER Metal2 ;
        RECT 24.340 14.000 24.620 14.810 ;
        RECT 24.290 13.620 24.670 14.000 ;
        RECT 24.340 12.810 24.620 13.620 ;
    END
  END A_N
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.110000 ;
    PORT
      LAYER Metal1 ;
        RECT 8.075 17.690 11.775 19.170 ;
        RECT 6.050 17.310 11.775 17.690 ;
        RECT 8.075 15.970 11.775 17.310 ;
      LAYER Metal2 ;
        RECT 6.100 17.690 6.380 18.500 ;
        RECT 6.050 17.310 6.430 17.690 ;
        RECT 6.100 16.500 6.380 17.310 ;
    END
  END Y_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.110000 ;
    PORT
      LAYER Metal1 ;
        RECT 17.025 17.690 20.725 19.170 ;
        RECT 17.025 17.310 22.750 17.690 ;
        RECT 17.025 15.970 20.725 17.310 ;
      LAYER Metal2 ;
        RECT 22.420 17.690 22.700 18.500 ;
        RECT 22.370 17.310 22.750 17.690 ;
        RECT 22.420 16.500 22.700 17.310 ;
    END
  END Y
  OBS
      LAYER Metal1 ;
        RECT 8.650 14.165 9.350 15.720 ;
        RECT 10.500 14.165 11.200 15.720 ;
        RECT 17.600 14.165 18.300 15.720 ;
        RECT 19.450 14.165 20.150 15.720 ;
        RECT 12.920 10.730 15.880 11.400 ;
        RECT 12.920 7.000 15.880 7.270 ;
        RECT 1.930 5.800 26.870 7.000 ;
        RECT 1.930 1.600 2.230 5.800 ;
        RECT 3.690 1.600 3.990 5.800 ;
        RECT 5.450 1.600 5.750 5.800 ;
        RECT 7.210 1.600 7.510 5.800 ;
        RECT 8.970 1.600 9.270 5.800 ;
        RECT 10.730 1.600 11.030 5.800 ;
        RECT 12.490 1.600 12.790 5.800 ;
        RECT 14.250 1.600 14.550 5.800 ;
        RECT 16.010 1.600 16.310 5.800 ;
        RECT 17.770 1.600 18.070 5.800 ;
        RECT 19.530 1.600 19.830 5.800 ;
        RECT 21.290 1.600 21.590 5.800 ;
        RECT 23.050 1.600 23.350 5.800 ;
        RECT 24.810 1.600 25.110 5.800 ;
        RECT 26.570 1.600 26.870 5.800 ;
        RECT 8.445 20.930 11.405 24.000 ;
        RECT 17.395 20.930 20.355 24.000 ;
        RECT 0.570 7.550 0.730 22.700 ;
        RECT 3.750 18.900 3.910 22.700 ;
        RECT 4.370 18.900 4.530 22.700 ;
        RECT 7.550 18.900 7.710 22.700 ;
        RECT 3.750 18.600 7.710 18.900 ;
        RECT 21.090 18.900 21.250 22.700 ;
        RECT 24.270 18.900 24.430 22.700 ;
        RECT 24.890 18.900 25.050 22.700 ;
        RECT 21.090 18.600 25.050 18.900 ;
        RECT 3.750 7.550 3.910 18.600 ;
        RECT 4.370 7.550 4.530 10.800 ;
        RECT 8.150 7.550 8.310 10.800 ;
        RECT 11.930 7.550 12.090 10.800 ;
        RECT 0.570 7.220 12.090 7.550 ;
        RECT 16.710 7.550 16.870 10.800 ;
        RECT 20.490 7.550 20.650 10.800 ;
        RECT 24.270 7.550 24.430 10.800 ;
        RECT 24.890 7.550 25.050 18.600 ;
        RECT 28.070 7.550 28.230 22.700 ;
        RECT 16.710 7.220 28.230 7.550 ;
        RECT 1.050 1.200 1.350 7.220 ;
        RECT 2.810 1.200 3.110 5.600 ;
        RECT 4.570 1.200 4.870 5.600 ;
        RECT 6.330 1.200 6.630 5.600 ;
        RECT 8.090 1.200 8.390 5.600 ;
        RECT 9.850 1.200 10.150 5.600 ;
        RECT 11.610 1.200 11.910 5.600 ;
        RECT 13.370 1.200 13.670 5.600 ;
        RECT 15.130 1.200 15.430 5.600 ;
        RECT 16.890 1.200 17.190 5.600 ;
        RECT 18.650 1.200 18.950 5.600 ;
        RECT 20.410 1.200 20.710 5.600 ;
        RECT 22.170 1.200 22.470 5.600 ;
        RECT 23.930 1.200 24.230 5.600 ;
        RECT 25.690 1.200 25.990 5.600 ;
        RECT 27.450 1.200 27.750 7.220 ;
      LAYER Metal2 ;
        RECT 8.075 14.165 20.725 15.720 ;
        RECT 12.920 11.000 15.880 14.165 ;
  END
END requal_buf_2
END LIBRARY

