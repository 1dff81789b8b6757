VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO requal_dlat_2
  CLASS CORE ;
  FOREIGN requal_dlat_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 45.120 BY 25.200 ;
  SYMMETRY X Y ;
  SITE requal_site ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 24.000 45.120 25.200 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 45.120 1.200 ;
    END
  END VEE
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 96.000000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.680 1.820 1.060 3.190 ;
        RECT 44.060 1.820 44.440 3.190 ;
      LAYER Metal2 ;
        RECT 0.680 2.260 1.060 3.190 ;
        RECT 44.060 2.260 44.440 3.190 ;
      LAYER Metal3 ;
        RECT 0.000 2.700 45.120 3.300 ;
    END
  END VBN
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal1 ;
        RECT 7.970 9.980 8.350 10.050 ;
        RECT 7.970 9.740 11.035 9.980 ;
        RECT 7.970 9.670 8.350 9.740 ;
      LAYER Metal2 ;
        RECT 8.020 10.050 8.300 10.860 ;
        RECT 7.970 9.670 8.350 10.050 ;
        RECT 8.020 8.860 8.300 9.670 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal1 ;
        RECT 36.770 9.980 37.150 10.050 ;
        RECT 34.085 9.740 37.150 9.980 ;
        RECT 36.770 9.670 37.150 9.740 ;
      LAYER Metal2 ;
        RECT 36.820 10.050 37.100 10.860 ;
        RECT 36.770 9.670 37.150 10.050 ;
        RECT 36.820 8.860 37.100 9.670 ;
    END
  END CK_N
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 10.845699 ;
    PORT
      LAYER Metal1 ;
        RECT 6.530 16.980 6.910 17.050 ;
        RECT 6.530 16.740 11.035 16.980 ;
        RECT 6.530 16.670 6.910 16.740 ;
      LAYER Metal2 ;
        RECT 6.580 17.050 6.860 17.860 ;
        RECT 6.530 16.670 6.910 17.050 ;
        RECT 6.580 15.860 6.860 16.670 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 10.845699 ;
    PORT
      LAYER Metal1 ;
        RECT 38.210 16.980 38.590 17.050 ;
        RECT 34.085 16.740 38.590 16.980 ;
        RECT 38.210 16.670 38.590 16.740 ;
      LAYER Metal2 ;
        RECT 38.260 17.050 38.540 17.860 ;
        RECT 38.210 16.670 38.590 17.050 ;
        RECT 38.260 15.860 38.540 16.670 ;
    END
  END D_N
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 10.845699 ;
    ANTENNADIFFAREA 2.220000 ;
    PORT
      LAYER Metal1 ;
        RECT 12.130 21.020 15.090 22.220 ;
        RECT 7.285 19.460 19.935 21.020 ;
        RECT 7.285 19.020 21.750 19.460 ;
        RECT 25.135 16.740 28.935 16.980 ;
        RECT 21.370 16.350 21.750 16.390 ;
        RECT 25.320 16.350 25.620 16.740 ;
        RECT 21.370 16.050 25.620 16.350 ;
        RECT 21.370 16.010 21.750 16.050 ;
        RECT 25.320 15.450 25.620 16.050 ;
      LAYER Metal2 ;
        RECT 13.300 20.190 13.580 21.000 ;
        RECT 13.250 19.810 13.630 20.190 ;
        RECT 13.300 19.000 13.580 19.810 ;
        RECT 21.370 15.410 21.750 19.430 ;
    END
  END Q_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 10.845699 ;
    ANTENNADIFFAREA 2.220000 ;
    PORT
      LAYER Metal1 ;
        RECT 30.030 21.020 32.990 22.220 ;
        RECT 25.185 19.460 37.835 21.020 ;
        RECT 23.370 19.020 37.835 19.460 ;
        RECT 16.185 16.740 19.985 16.980 ;
        RECT 19.500 15.750 19.800 16.740 ;
        RECT 23.370 15.750 23.750 15.790 ;
        RECT 19.500 15.450 23.750 15.750 ;
        RECT 23.370 15.410 23.750 15.450 ;
      LAYER Metal2 ;
        RECT 31.540 20.190 31.820 21.000 ;
        RECT 31.490 19.810 31.870 20.190 ;
        RECT 23.370 15.410 23.750 19.430 ;
        RECT 31.540 19.000 31.820 19.810 ;
    END
  END Q
  OBS
      LAYER Metal1 ;
        RECT 7.860 17.215 8.560 18.770 ;
        RECT 9.710 17.215 10.410 18.770 ;
        RECT 16.810 17.215 17.510 18.770 ;
        RECT 18.660 17.215 19.360 18.770 ;
        RECT 25.760 17.215 26.460 18.770 ;
        RECT 27.610 17.215 28.310 18.770 ;
        RECT 34.710 17.215 35.410 18.770 ;
        RECT 36.560 17.215 37.260 18.770 ;
        RECT 16.300 12.460 19.870 13.900 ;
        RECT 25.250 12.460 28.820 15.150 ;
        RECT 3.520 11.790 4.480 12.170 ;
        RECT 16.235 12.020 19.935 12.460 ;
        RECT 25.185 12.020 28.885 12.460 ;
        RECT 40.640 11.790 41.600 12.170 ;
        RECT 9.710 10.215 10.410 11.770 ;
        RECT 14.310 9.980 14.690 10.840 ;
        RECT 16.810 10.215 17.510 11.770 ;
        RECT 18.660 10.215 19.360 11.770 ;
        RECT 25.760 10.215 26.460 11.770 ;
        RECT 27.610 10.215 28.310 11.770 ;
        RECT 30.430 9.980 30.810 10.840 ;
        RECT 34.710 10.215 35.410 11.770 ;
        RECT 14.310 9.740 19.985 9.980 ;
        RECT 25.135 9.740 30.810 9.980 ;
        RECT 2.170 5.800 7.750 6.600 ;
        RECT 2.170 1.600 2.470 5.800 ;
        RECT 3.930 1.600 4.230 5.800 ;
        RECT 5.690 1.600 5.990 5.800 ;
        RECT 7.450 1.600 7.750 5.800 ;
        RECT 9.210 5.800 35.910 7.800 ;
        RECT 9.210 1.600 9.510 5.800 ;
        RECT 10.970 1.600 11.270 5.800 ;
        RECT 12.730 1.600 13.030 5.800 ;
        RECT 14.490 1.600 14.790 5.800 ;
        RECT 16.250 1.600 16.550 5.800 ;
        RECT 18.010 1.600 18.310 5.800 ;
        RECT 19.770 1.600 20.070 5.800 ;
        RECT 21.530 1.600 21.830 5.800 ;
        RECT 23.290 1.600 23.590 5.800 ;
        RECT 25.050 1.600 25.350 5.800 ;
        RECT 26.810 1.600 27.110 5.800 ;
        RECT 28.570 1.600 28.870 5.800 ;
        RECT 30.330 1.600 30.630 5.800 ;
        RECT 32.090 1.600 32.390 5.800 ;
        RECT 33.850 1.600 34.150 5.800 ;
        RECT 35.610 1.600 35.910 5.800 ;
        RECT 37.370 5.800 42.950 6.600 ;
        RECT 37.370 1.600 37.670 5.800 ;
        RECT 39.130 1.600 39.430 5.800 ;
        RECT 40.890 1.600 41.190 5.800 ;
        RECT 42.650 1.600 42.950 5.800 ;
        RECT 5.200 12.260 5.800 24.000 ;
        RECT 12.130 23.980 15.090 24.000 ;
        RECT 30.030 23.980 32.990 24.000 ;
        RECT 39.320 12.260 39.920 24.000 ;
        RECT 5.200 12.250 9.300 12.260 ;
        RECT 35.820 12.250 39.920 12.260 ;
        RECT 5.200 12.010 10.985 12.250 ;
        RECT 34.135 12.010 39.920 12.250 ;
        RECT 5.200 11.760 9.300 12.010 ;
        RECT 35.820 11.760 39.920 12.010 ;
        RECT 1.290 1.200 1.590 5.600 ;
        RECT 3.050 1.200 3.350 5.600 ;
        RECT 4.810 1.200 5.110 5.600 ;
        RECT 6.570 1.200 6.870 5.600 ;
        RECT 8.330 1.200 8.630 5.600 ;
        RECT 10.090 1.200 10.390 5.600 ;
        RECT 11.850 1.200 12.150 5.600 ;
        RECT 13.610 1.200 13.910 5.600 ;
        RECT 15.370 1.200 15.670 5.600 ;
        RECT 17.130 1.200 17.430 5.600 ;
        RECT 18.890 1.200 19.190 5.600 ;
        RECT 20.650 1.200 20.950 5.600 ;
        RECT 22.410 1.200 22.710 5.600 ;
        RECT 24.170 1.200 24.470 5.600 ;
        RECT 25.930 1.200 26.230 5.600 ;
        RECT 27.690 1.200 27.990 5.600 ;
        RECT 29.450 1.200 29.750 5.600 ;
        RECT 31.210 1.200 31.510 5.600 ;
        RECT 32.970 1.200 33.270 5.600 ;
        RECT 34.730 1.200 35.030 5.600 ;
        RECT 36.490 1.200 36.790 5.600 ;
        RECT 38.250 1.200 38.550 5.600 ;
        RECT 40.010 1.200 40.310 5.600 ;
        RECT 41.770 1.200 42.070 5.600 ;
        RECT 43.530 1.200 43.830 5.600 ;
      LAYER Metal2 ;
        RECT 7.285 17.215 10.985 18.770 ;
        RECT 16.235 17.215 19.935 18.770 ;
        RECT 25.185 17.215 28.885 18.770 ;
        RECT 34.135 17.215 37.835 18.770 ;
        RECT 8.200 13.900 10.000 17.215 ;
        RECT 16.300 15.150 17.800 17.215 ;
        RECT 27.320 15.150 28.820 17.215 ;
        RECT 16.300 14.150 28.820 15.150 ;
        RECT 35.120 13.900 36.920 17.215 ;
        RECT 8.200 12.900 36.920 13.900 ;
        RECT 3.570 11.770 9.600 12.170 ;
        RECT 35.520 11.770 41.550 12.170 ;
        RECT 3.570 11.450 10.985 11.770 ;
        RECT 9.135 10.900 10.985 11.450 ;
        RECT 9.135 10.400 14.690 10.900 ;
        RECT 9.135 10.215 10.985 10.400 ;
        RECT 16.235 10.215 19.935 11.770 ;
        RECT 25.185 10.215 28.885 11.770 ;
        RECT 34.135 11.450 41.550 11.770 ;
        RECT 34.135 10.900 35.985 11.450 ;
        RECT 30.430 10.400 35.985 10.900 ;
        RECT 34.135 10.215 35.985 10.400 ;
        RECT 16.500 6.500 19.670 10.215 ;
        RECT 25.450 6.500 28.620 10.215 ;
  END
END requal_dlat_2
END LIBRARY

