VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO requal_dlat_2
  CLASS CORE ;
  FOREIGN requal_dlat_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 49.920 BY 25.200 ;
  SYMMETRY X Y ;
  SITE requal_site ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 24.000 49.920 25.200 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 49.920 1.200 ;
    END
  END VEE
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 245.379990 ;
    PORT
      LAYER Metal1 ;
        RECT 1.310 23.340 2.490 23.720 ;
        RECT 47.430 23.340 48.610 23.720 ;
        RECT 1.310 6.160 2.490 6.540 ;
        RECT 47.430 6.160 48.610 6.540 ;
        RECT 3.080 1.820 3.460 3.190 ;
        RECT 46.460 1.820 46.840 3.190 ;
      LAYER Metal2 ;
        RECT 2.110 2.810 2.490 23.720 ;
        RECT 3.080 2.260 3.460 3.190 ;
        RECT 46.460 2.260 46.840 3.190 ;
        RECT 47.430 2.810 47.810 23.720 ;
      LAYER Metal3 ;
        RECT 0.000 2.700 49.920 3.300 ;
    END
  END VBN
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.485 10.090 13.435 10.330 ;
        RECT 10.370 9.980 10.750 10.050 ;
        RECT 11.485 9.980 11.725 10.090 ;
        RECT 10.370 9.740 11.725 9.980 ;
        RECT 10.370 9.670 10.750 9.740 ;
      LAYER Metal2 ;
        RECT 10.420 10.050 10.700 10.860 ;
        RECT 10.370 9.670 10.750 10.050 ;
        RECT 10.420 8.860 10.700 9.670 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 36.485 10.090 38.435 10.330 ;
        RECT 38.195 9.980 38.435 10.090 ;
        RECT 39.170 9.980 39.550 10.050 ;
        RECT 38.195 9.740 39.550 9.980 ;
        RECT 39.170 9.670 39.550 9.740 ;
      LAYER Metal2 ;
        RECT 39.220 10.050 39.500 10.860 ;
        RECT 39.170 9.670 39.550 10.050 ;
        RECT 39.220 8.860 39.500 9.670 ;
    END
  END CK_N
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.930 16.980 9.310 17.050 ;
        RECT 8.930 16.740 13.435 16.980 ;
        RECT 8.930 16.670 9.310 16.740 ;
      LAYER Metal2 ;
        RECT 8.980 17.050 9.260 17.860 ;
        RECT 8.930 16.670 9.310 17.050 ;
        RECT 8.980 15.860 9.260 16.670 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 40.610 16.980 40.990 17.050 ;
        RECT 36.485 16.740 40.990 16.980 ;
        RECT 40.610 16.670 40.990 16.740 ;
      LAYER Metal2 ;
        RECT 40.660 17.050 40.940 17.860 ;
        RECT 40.610 16.670 40.990 17.050 ;
        RECT 40.660 15.860 40.940 16.670 ;
    END
  END D_N
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.220000 ;
    PORT
      LAYER Metal1 ;
        RECT 14.530 21.020 17.490 22.220 ;
        RECT 9.685 19.460 22.335 21.020 ;
        RECT 9.685 19.020 24.150 19.460 ;
        RECT 27.535 16.740 31.335 16.980 ;
        RECT 23.770 16.350 24.150 16.390 ;
        RECT 27.720 16.350 28.020 16.740 ;
        RECT 23.770 16.050 28.020 16.350 ;
        RECT 23.770 16.010 24.150 16.050 ;
        RECT 27.720 15.450 28.020 16.050 ;
      LAYER Metal2 ;
        RECT 15.700 20.190 15.980 21.000 ;
        RECT 15.650 19.810 16.030 20.190 ;
        RECT 15.700 19.000 15.980 19.810 ;
        RECT 23.770 15.410 24.150 19.430 ;
    END
  END Q_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.220000 ;
    PORT
      LAYER Metal1 ;
        RECT 32.430 21.020 35.390 22.220 ;
        RECT 27.585 19.460 40.235 21.020 ;
        RECT 25.770 19.020 40.235 19.460 ;
        RECT 18.585 16.740 22.385 16.980 ;
        RECT 21.900 15.750 22.200 16.740 ;
        RECT 25.770 15.750 26.150 15.790 ;
        RECT 21.900 15.450 26.150 15.750 ;
        RECT 25.770 15.410 26.150 15.450 ;
      LAYER Metal2 ;
        RECT 33.940 20.190 34.220 21.000 ;
        RECT 33.890 19.810 34.270 20.190 ;
        RECT 25.770 15.410 26.150 19.430 ;
        RECT 33.940 19.000 34.220 19.810 ;
    END
  END Q
  OBS
      LAYER Metal1 ;
        RECT 10.260 17.215 10.960 18.770 ;
        RECT 12.110 17.215 12.810 18.770 ;
        RECT 19.210 17.215 19.910 18.770 ;
        RECT 21.060 17.215 21.760 18.770 ;
        RECT 28.160 17.215 28.860 18.770 ;
        RECT 30.010 17.215 30.710 18.770 ;
        RECT 37.110 17.215 37.810 18.770 ;
        RECT 38.960 17.215 39.660 18.770 ;
        RECT 18.700 12.810 22.270 13.700 ;
        RECT 27.650 12.810 31.220 15.150 ;
        RECT 18.635 12.370 22.335 12.810 ;
        RECT 27.585 12.370 31.285 12.810 ;
        RECT 5.920 11.790 6.880 12.170 ;
        RECT 12.110 10.565 12.810 12.120 ;
        RECT 16.710 10.330 17.090 11.190 ;
        RECT 19.210 10.565 19.910 12.120 ;
        RECT 21.060 10.565 21.760 12.120 ;
        RECT 28.160 10.565 28.860 12.120 ;
        RECT 30.010 10.565 30.710 12.120 ;
        RECT 32.830 10.330 33.210 11.190 ;
        RECT 37.110 10.565 37.810 12.120 ;
        RECT 43.040 11.790 44.000 12.170 ;
        RECT 16.710 10.090 22.385 10.330 ;
        RECT 27.535 10.090 33.210 10.330 ;
        RECT 22.730 7.680 27.190 8.440 ;
        RECT 17.500 7.440 17.800 7.480 ;
        RECT 21.560 7.440 21.860 7.480 ;
        RECT 17.460 7.060 17.840 7.440 ;
        RECT 21.520 7.060 21.900 7.440 ;
        RECT 17.500 7.020 17.800 7.060 ;
        RECT 21.560 7.020 21.860 7.060 ;
        RECT 4.570 5.800 10.150 6.600 ;
        RECT 4.570 1.600 4.870 5.800 ;
        RECT 6.330 1.600 6.630 5.800 ;
        RECT 8.090 1.600 8.390 5.800 ;
        RECT 9.850 1.600 10.150 5.800 ;
        RECT 11.610 5.800 38.310 6.430 ;
        RECT 11.610 1.600 11.910 5.800 ;
        RECT 13.370 1.600 13.670 5.800 ;
        RECT 15.130 1.600 15.430 5.800 ;
        RECT 16.890 1.600 17.190 5.800 ;
        RECT 18.650 1.600 18.950 5.800 ;
        RECT 20.410 1.600 20.710 5.800 ;
        RECT 22.170 1.600 22.470 5.800 ;
        RECT 23.930 1.600 24.230 5.800 ;
        RECT 25.690 1.600 25.990 5.800 ;
        RECT 27.450 1.600 27.750 5.800 ;
        RECT 29.210 1.600 29.510 5.800 ;
        RECT 30.970 1.600 31.270 5.800 ;
        RECT 32.730 1.600 33.030 5.800 ;
        RECT 34.490 1.600 34.790 5.800 ;
        RECT 36.250 1.600 36.550 5.800 ;
        RECT 38.010 1.600 38.310 5.800 ;
        RECT 39.770 5.800 45.350 6.600 ;
        RECT 39.770 1.600 40.070 5.800 ;
        RECT 41.530 1.600 41.830 5.800 ;
        RECT 43.290 1.600 43.590 5.800 ;
        RECT 45.050 1.600 45.350 5.800 ;
        RECT 7.600 12.610 8.200 24.000 ;
        RECT 14.530 23.980 17.490 24.000 ;
        RECT 32.430 23.980 35.390 24.000 ;
        RECT 41.720 12.610 42.320 24.000 ;
        RECT 7.600 12.600 11.700 12.610 ;
        RECT 38.220 12.600 42.320 12.610 ;
        RECT 7.600 12.360 13.385 12.600 ;
        RECT 36.535 12.360 42.320 12.600 ;
        RECT 7.600 12.110 11.700 12.360 ;
        RECT 38.220 12.110 42.320 12.360 ;
        RECT 0.470 12.750 0.630 23.000 ;
        RECT 3.550 12.750 3.710 23.000 ;
        RECT 6.630 12.750 6.790 23.000 ;
        RECT 0.470 12.400 6.790 12.750 ;
        RECT 43.130 12.750 43.290 23.000 ;
        RECT 46.210 12.750 46.370 23.000 ;
        RECT 49.290 12.750 49.450 23.000 ;
        RECT 43.130 12.400 49.450 12.750 ;
        RECT 0.470 11.500 5.390 12.400 ;
        RECT 0.470 1.200 0.770 11.500 ;
        RECT 2.850 6.900 3.010 11.500 ;
        RECT 5.230 6.900 5.390 11.500 ;
        RECT 44.530 11.500 49.450 12.400 ;
        RECT 44.530 6.900 44.690 11.500 ;
        RECT 46.910 6.900 47.070 11.500 ;
        RECT 3.690 1.200 3.990 5.600 ;
        RECT 5.450 1.200 5.750 5.600 ;
        RECT 7.210 1.200 7.510 5.600 ;
        RECT 8.970 1.200 9.270 5.600 ;
        RECT 10.730 1.200 11.030 5.600 ;
        RECT 12.490 1.200 12.790 5.600 ;
        RECT 14.250 1.200 14.550 5.600 ;
        RECT 16.010 1.200 16.310 5.600 ;
        RECT 17.770 1.200 18.070 5.600 ;
        RECT 19.530 1.200 19.830 5.600 ;
        RECT 21.290 1.200 21.590 5.600 ;
        RECT 23.050 1.200 23.350 5.600 ;
        RECT 24.810 1.200 25.110 5.600 ;
        RECT 26.570 1.200 26.870 5.600 ;
        RECT 28.330 1.200 28.630 5.600 ;
        RECT 30.090 1.200 30.390 5.600 ;
        RECT 31.850 1.200 32.150 5.600 ;
        RECT 33.610 1.200 33.910 5.600 ;
        RECT 35.370 1.200 35.670 5.600 ;
        RECT 37.130 1.200 37.430 5.600 ;
        RECT 38.890 1.200 39.190 5.600 ;
        RECT 40.650 1.200 40.950 5.600 ;
        RECT 42.410 1.200 42.710 5.600 ;
        RECT 44.170 1.200 44.470 5.600 ;
        RECT 45.930 1.200 46.230 5.600 ;
        RECT 49.150 1.200 49.450 11.500 ;
      LAYER Metal2 ;
        RECT 9.685 17.215 13.385 18.770 ;
        RECT 18.635 17.215 22.335 18.770 ;
        RECT 27.585 17.215 31.285 18.770 ;
        RECT 36.535 17.215 40.235 18.770 ;
        RECT 10.600 13.700 12.400 17.215 ;
        RECT 18.700 15.150 20.200 17.215 ;
        RECT 29.720 15.150 31.220 17.215 ;
        RECT 18.700 14.150 31.220 15.150 ;
        RECT 37.520 13.700 39.320 17.215 ;
        RECT 10.600 12.700 39.320 13.700 ;
        RECT 5.970 12.120 12.000 12.170 ;
        RECT 5.970 11.450 13.385 12.120 ;
        RECT 11.535 11.250 13.385 11.450 ;
        RECT 11.535 10.750 17.090 11.250 ;
        RECT 11.535 10.565 13.385 10.750 ;
        RECT 17.460 7.060 17.840 12.700 ;
        RECT 37.920 12.120 43.950 12.170 ;
        RECT 18.635 11.350 22.335 12.120 ;
        RECT 27.585 11.350 31.285 12.120 ;
        RECT 18.635 10.650 31.285 11.350 ;
        RECT 36.535 11.450 43.950 12.120 ;
        RECT 36.535 11.250 38.385 11.450 ;
        RECT 32.830 10.750 38.385 11.250 ;
        RECT 18.635 10.565 22.335 10.650 ;
        RECT 24.460 8.440 25.460 10.650 ;
        RECT 27.585 10.565 31.285 10.650 ;
        RECT 36.535 10.565 38.385 10.750 ;
        RECT 21.520 7.060 21.900 8.440 ;
        RECT 22.850 7.840 27.070 8.440 ;
      LAYER Metal3 ;
        RECT 21.520 8.060 21.900 14.840 ;
  END
END requal_dlat_2
END LIBRARY

