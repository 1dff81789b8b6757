VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO requal_div2_2
  CLASS CORE ;
  FOREIGN requal_div2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 101.760 BY 25.200 ;
  SYMMETRY X Y ;
  SITE requal_site ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 24.000 101.760 25.200 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 101.760 1.200 ;
    END
  END VEE
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 445.599976 ;
    PORT
      LAYER Metal1 ;
        RECT 1.480 14.390 2.460 14.770 ;
        RECT 99.300 14.390 100.280 14.770 ;
        RECT 1.190 1.820 1.570 3.190 ;
        RECT 89.610 1.820 89.990 3.190 ;
      LAYER Metal2 ;
        RECT 1.190 2.260 1.570 3.190 ;
        RECT 2.080 2.810 2.460 14.770 ;
        RECT 89.610 2.260 89.990 3.190 ;
        RECT 99.300 2.810 99.680 14.770 ;
      LAYER Metal3 ;
        RECT 0.000 2.700 101.760 3.300 ;
    END
  END VBN
  PIN I
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.220000 ;
    PORT
      LAYER Metal1 ;
        RECT 27.025 19.460 29.985 22.220 ;
        RECT 26.655 19.020 32.170 19.460 ;
        RECT 49.890 16.980 50.270 17.050 ;
        RECT 35.555 16.740 39.355 16.980 ;
        RECT 49.890 16.740 57.255 16.980 ;
        RECT 31.790 16.350 32.170 16.390 ;
        RECT 35.740 16.350 36.040 16.740 ;
        RECT 49.890 16.670 50.270 16.740 ;
        RECT 31.790 16.050 36.040 16.350 ;
        RECT 31.790 16.010 32.170 16.050 ;
        RECT 35.740 15.450 36.040 16.050 ;
        RECT 44.555 12.750 48.255 12.810 ;
        RECT 49.890 12.750 50.270 12.790 ;
        RECT 44.555 12.450 50.270 12.750 ;
        RECT 44.555 12.370 48.255 12.450 ;
        RECT 49.890 12.410 50.270 12.450 ;
      LAYER Metal2 ;
        RECT 29.590 20.050 29.970 20.090 ;
        RECT 29.590 19.750 50.230 20.050 ;
        RECT 29.590 19.710 29.970 19.750 ;
        RECT 31.790 15.410 32.170 19.430 ;
        RECT 42.100 17.800 42.380 19.750 ;
        RECT 49.930 17.050 50.230 19.750 ;
        RECT 49.890 16.670 50.270 17.050 ;
        RECT 49.930 12.790 50.230 16.670 ;
        RECT 49.890 12.410 50.270 12.790 ;
    END
  END I
  PIN I_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.220000 ;
    PORT
      LAYER Metal1 ;
        RECT 38.740 19.460 39.120 21.790 ;
        RECT 44.925 19.460 47.885 22.220 ;
        RECT 33.790 19.020 39.305 19.460 ;
        RECT 44.555 19.020 48.255 19.460 ;
        RECT 26.605 16.740 30.405 16.980 ;
        RECT 29.920 15.750 30.220 16.740 ;
        RECT 33.790 15.750 34.170 15.790 ;
        RECT 29.920 15.450 34.170 15.750 ;
        RECT 33.790 15.410 34.170 15.450 ;
        RECT 52.640 10.330 53.020 10.400 ;
        RECT 52.640 10.090 57.255 10.330 ;
        RECT 52.640 10.020 53.020 10.090 ;
      LAYER Metal2 ;
        RECT 38.740 21.750 39.120 21.790 ;
        RECT 46.215 21.750 46.595 21.790 ;
        RECT 38.740 21.450 52.980 21.750 ;
        RECT 38.740 21.410 39.120 21.450 ;
        RECT 40.180 20.300 40.460 21.450 ;
        RECT 46.215 21.410 46.595 21.450 ;
        RECT 33.790 15.410 34.170 19.430 ;
        RECT 52.680 10.400 52.980 21.450 ;
        RECT 52.640 10.020 53.020 10.400 ;
    END
  END I_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.220000 ;
    PORT
      LAYER Metal1 ;
        RECT 51.490 20.050 51.870 20.090 ;
        RECT 53.290 20.050 53.670 20.090 ;
        RECT 51.490 19.750 53.670 20.050 ;
        RECT 51.490 19.710 51.870 19.750 ;
        RECT 53.290 19.710 53.670 19.750 ;
        RECT 62.825 19.460 65.785 22.220 ;
        RECT 62.455 19.020 67.970 19.460 ;
        RECT 71.355 16.740 75.155 16.980 ;
        RECT 67.590 15.750 67.970 15.790 ;
        RECT 71.540 15.750 71.840 16.740 ;
        RECT 67.590 15.450 71.840 15.750 ;
        RECT 67.590 15.410 67.970 15.450 ;
        RECT 51.490 12.750 51.870 12.790 ;
        RECT 53.505 12.750 57.205 12.810 ;
        RECT 51.490 12.450 57.205 12.750 ;
        RECT 51.490 12.410 51.870 12.450 ;
        RECT 53.505 12.370 57.205 12.450 ;
        RECT 51.490 10.330 51.870 10.400 ;
        RECT 44.505 10.090 51.870 10.330 ;
        RECT 51.490 10.020 51.870 10.090 ;
      LAYER Metal2 ;
        RECT 51.490 19.710 51.870 20.090 ;
        RECT 53.290 20.050 53.670 20.090 ;
        RECT 62.840 20.050 63.220 20.090 ;
        RECT 53.290 19.750 63.220 20.050 ;
        RECT 53.290 19.710 53.670 19.750 ;
        RECT 51.530 12.790 51.830 19.710 ;
        RECT 59.380 17.800 59.660 19.750 ;
        RECT 62.840 19.710 63.220 19.750 ;
        RECT 67.590 15.410 67.970 19.430 ;
        RECT 51.490 12.410 51.870 12.790 ;
        RECT 51.530 10.400 51.830 12.410 ;
        RECT 51.490 10.020 51.870 10.400 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.220000 ;
    PORT
      LAYER Metal1 ;
        RECT 53.290 21.150 53.670 21.190 ;
        RECT 48.780 20.850 53.670 21.150 ;
        RECT 48.780 16.980 49.080 20.850 ;
        RECT 53.290 20.810 53.670 20.850 ;
        RECT 53.875 19.460 56.835 22.220 ;
        RECT 69.590 19.460 69.970 21.790 ;
        RECT 53.505 19.020 57.205 19.460 ;
        RECT 69.590 19.020 75.105 19.460 ;
        RECT 44.505 16.740 49.080 16.980 ;
        RECT 62.405 16.740 66.205 16.980 ;
        RECT 48.780 16.710 49.080 16.740 ;
        RECT 65.720 16.350 66.020 16.740 ;
        RECT 69.590 16.350 69.970 16.390 ;
        RECT 65.720 16.050 69.970 16.350 ;
        RECT 65.720 15.450 66.020 16.050 ;
        RECT 69.590 16.010 69.970 16.050 ;
      LAYER Metal2 ;
        RECT 55.165 21.750 55.545 21.790 ;
        RECT 69.590 21.750 69.970 21.790 ;
        RECT 53.330 21.450 69.970 21.750 ;
        RECT 53.330 21.190 53.630 21.450 ;
        RECT 55.165 21.410 55.545 21.450 ;
        RECT 53.290 20.810 53.670 21.190 ;
        RECT 68.500 20.300 68.780 21.450 ;
        RECT 69.590 21.410 69.970 21.450 ;
        RECT 69.590 15.410 69.970 19.430 ;
    END
  END Q_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.330 17.460 11.710 17.530 ;
        RECT 11.330 17.220 14.175 17.460 ;
        RECT 11.330 17.150 11.710 17.220 ;
      LAYER Metal2 ;
        RECT 11.380 17.530 11.660 18.340 ;
        RECT 11.330 17.150 11.710 17.530 ;
        RECT 11.380 16.340 11.660 17.150 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 90.050 17.460 90.430 17.530 ;
        RECT 87.585 17.220 90.430 17.460 ;
        RECT 90.050 17.150 90.430 17.220 ;
      LAYER Metal2 ;
        RECT 90.100 17.530 90.380 18.340 ;
        RECT 90.050 17.150 90.430 17.530 ;
        RECT 90.100 16.340 90.380 17.150 ;
    END
  END CK_N
  OBS
      LAYER Metal1 ;
        RECT 6.020 20.370 14.125 20.670 ;
        RECT 8.500 19.730 14.125 20.370 ;
        RECT 87.635 20.370 95.740 20.670 ;
        RECT 87.635 19.730 93.260 20.370 ;
        RECT 4.160 19.630 4.540 19.670 ;
        RECT 3.620 19.330 5.080 19.630 ;
        RECT 8.500 19.490 15.750 19.730 ;
        RECT 4.160 19.290 4.540 19.330 ;
        RECT 12.850 17.695 13.550 19.250 ;
        RECT 15.450 17.460 15.750 19.490 ;
        RECT 86.010 19.490 93.260 19.730 ;
        RECT 20.050 17.695 20.750 19.250 ;
        RECT 15.450 17.220 21.375 17.460 ;
        RECT 27.230 17.215 27.930 18.770 ;
        RECT 29.080 17.215 29.780 18.770 ;
        RECT 36.180 17.215 36.880 18.770 ;
        RECT 38.030 17.215 38.730 18.770 ;
        RECT 45.130 17.215 45.830 18.770 ;
        RECT 46.980 17.215 47.680 18.770 ;
        RECT 54.080 17.215 54.780 18.770 ;
        RECT 55.930 17.215 56.630 18.770 ;
        RECT 63.030 17.215 63.730 18.770 ;
        RECT 64.880 17.215 65.580 18.770 ;
        RECT 71.980 17.215 72.680 18.770 ;
        RECT 73.830 17.215 74.530 18.770 ;
        RECT 81.010 17.695 81.710 19.250 ;
        RECT 86.010 17.460 86.310 19.490 ;
        RECT 88.210 17.695 88.910 19.250 ;
        RECT 80.385 17.220 86.310 17.460 ;
        RECT 4.160 15.870 4.540 15.910 ;
        RECT 3.620 15.570 5.080 15.870 ;
        RECT 4.160 15.530 4.540 15.570 ;
        RECT 26.720 12.810 30.290 15.150 ;
        RECT 35.670 12.810 39.240 13.700 ;
        RECT 40.100 13.010 40.480 13.390 ;
        RECT 61.280 13.010 61.660 13.390 ;
        RECT 22.580 12.740 23.690 12.790 ;
        RECT 21.620 12.440 23.690 12.740 ;
        RECT 22.580 12.410 23.690 12.440 ;
        RECT 26.655 12.370 30.355 12.810 ;
        RECT 35.605 12.370 39.305 12.810 ;
        RECT 27.230 10.565 27.930 12.120 ;
        RECT 29.080 10.565 29.780 12.120 ;
        RECT 26.605 10.090 30.405 10.330 ;
        RECT 28.315 8.160 28.695 10.090 ;
        RECT 31.980 8.440 33.980 11.900 ;
        RECT 36.180 10.565 36.880 12.120 ;
        RECT 38.030 10.565 38.730 12.120 ;
        RECT 35.555 10.090 39.355 10.330 ;
        RECT 37.265 9.410 37.645 10.090 ;
        RECT 30.750 7.550 35.210 8.440 ;
        RECT 36.080 7.240 36.380 7.280 ;
        RECT 21.620 6.880 22.580 7.180 ;
        RECT 21.620 6.600 22.380 6.880 ;
        RECT 36.040 6.860 36.420 7.240 ;
        RECT 36.080 6.820 36.380 6.860 ;
        RECT 40.140 6.800 40.440 13.010 ;
        RECT 45.130 10.565 45.830 12.120 ;
        RECT 46.980 10.565 47.680 12.120 ;
        RECT 54.080 10.565 54.780 12.120 ;
        RECT 55.930 10.565 56.630 12.120 ;
        RECT 61.320 6.800 61.620 13.010 ;
        RECT 62.520 12.810 66.090 13.700 ;
        RECT 71.470 12.810 75.040 15.150 ;
        RECT 62.455 12.370 66.155 12.810 ;
        RECT 71.405 12.370 75.105 12.810 ;
        RECT 78.070 12.740 79.180 12.790 ;
        RECT 78.070 12.440 80.140 12.740 ;
        RECT 78.070 12.410 79.180 12.440 ;
        RECT 63.030 10.565 63.730 12.120 ;
        RECT 64.880 10.565 65.580 12.120 ;
        RECT 62.405 10.090 66.205 10.330 ;
        RECT 64.115 8.160 64.495 10.090 ;
        RECT 67.780 8.440 69.780 11.900 ;
        RECT 71.980 10.565 72.680 12.120 ;
        RECT 73.830 10.565 74.530 12.120 ;
        RECT 71.355 10.090 75.155 10.330 ;
        RECT 73.065 9.410 73.445 10.090 ;
        RECT 66.550 7.550 71.010 8.440 ;
        RECT 65.380 7.240 65.680 7.280 ;
        RECT 65.340 6.860 65.720 7.240 ;
        RECT 79.470 7.180 79.850 7.220 ;
        RECT 79.180 6.880 80.140 7.180 ;
        RECT 65.380 6.820 65.680 6.860 ;
        RECT 79.470 6.840 79.850 6.880 ;
        RECT 2.680 5.800 15.300 6.600 ;
        RECT 2.680 1.600 2.980 5.800 ;
        RECT 4.440 1.600 4.740 5.800 ;
        RECT 6.200 1.600 6.500 5.800 ;
        RECT 7.960 1.600 8.260 5.800 ;
        RECT 9.720 1.600 10.020 5.800 ;
        RECT 11.480 1.600 11.780 5.800 ;
        RECT 13.240 1.600 13.540 5.800 ;
        RECT 15.000 1.600 15.300 5.800 ;
        RECT 16.800 5.800 22.380 6.600 ;
        RECT 16.800 1.600 17.100 5.800 ;
        RECT 18.560 1.600 18.860 5.800 ;
        RECT 20.320 1.600 20.620 5.800 ;
        RECT 22.080 1.600 22.380 5.800 ;
        RECT 24.760 5.800 51.460 6.600 ;
        RECT 24.760 1.600 25.060 5.800 ;
        RECT 26.520 1.600 26.820 5.800 ;
        RECT 28.280 1.600 28.580 5.800 ;
        RECT 30.040 1.600 30.340 5.800 ;
        RECT 31.800 1.600 32.100 5.800 ;
        RECT 33.560 1.600 33.860 5.800 ;
        RECT 35.320 1.600 35.620 5.800 ;
        RECT 37.080 1.600 37.380 5.800 ;
        RECT 38.840 1.600 39.140 5.800 ;
        RECT 40.600 1.600 40.900 5.800 ;
        RECT 42.360 1.600 42.660 5.800 ;
        RECT 44.120 1.600 44.420 5.800 ;
        RECT 45.880 1.600 46.180 5.800 ;
        RECT 47.640 1.600 47.940 5.800 ;
        RECT 49.400 1.600 49.700 5.800 ;
        RECT 51.160 1.600 51.460 5.800 ;
        RECT 53.840 5.800 80.540 6.600 ;
        RECT 53.840 1.600 54.140 5.800 ;
        RECT 55.600 1.600 55.900 5.800 ;
        RECT 57.360 1.600 57.660 5.800 ;
        RECT 59.120 1.600 59.420 5.800 ;
        RECT 60.880 1.600 61.180 5.800 ;
        RECT 62.640 1.600 62.940 5.800 ;
        RECT 64.400 1.600 64.700 5.800 ;
        RECT 66.160 1.600 66.460 5.800 ;
        RECT 67.920 1.600 68.220 5.800 ;
        RECT 69.680 1.600 69.980 5.800 ;
        RECT 71.440 1.600 71.740 5.800 ;
        RECT 73.200 1.600 73.500 5.800 ;
        RECT 74.960 1.600 75.260 5.800 ;
        RECT 76.720 1.600 77.020 5.800 ;
        RECT 78.480 1.600 78.780 5.800 ;
        RECT 80.240 1.600 80.540 5.800 ;
        RECT 82.920 5.800 88.500 6.600 ;
        RECT 82.920 1.600 83.220 5.800 ;
        RECT 84.680 1.600 84.980 5.800 ;
        RECT 86.440 1.600 86.740 5.800 ;
        RECT 88.200 1.600 88.500 5.800 ;
        RECT 19.475 19.490 21.325 24.000 ;
        RECT 80.435 19.490 82.285 24.000 ;
        RECT 1.070 7.100 1.230 14.200 ;
        RECT 5.950 7.100 6.110 14.200 ;
        RECT 10.830 7.100 10.990 14.200 ;
        RECT 15.710 7.100 15.870 14.200 ;
        RECT 20.590 7.100 20.750 14.200 ;
        RECT 0.450 6.850 20.750 7.100 ;
        RECT 81.010 7.100 81.170 14.200 ;
        RECT 85.890 7.100 86.050 14.200 ;
        RECT 90.770 7.100 90.930 14.200 ;
        RECT 95.650 7.100 95.810 14.200 ;
        RECT 100.530 7.100 100.690 14.200 ;
        RECT 81.010 6.850 101.310 7.100 ;
        RECT 0.450 1.200 0.750 6.850 ;
        RECT 1.800 1.200 2.100 5.600 ;
        RECT 3.560 1.200 3.860 5.600 ;
        RECT 5.320 1.200 5.620 5.600 ;
        RECT 7.080 1.200 7.380 5.600 ;
        RECT 8.840 1.200 9.140 5.600 ;
        RECT 10.600 1.200 10.900 5.600 ;
        RECT 12.360 1.200 12.660 5.600 ;
        RECT 14.120 1.200 14.420 5.600 ;
        RECT 15.920 1.200 16.220 5.600 ;
        RECT 17.680 1.200 17.980 5.600 ;
        RECT 19.440 1.200 19.740 5.600 ;
        RECT 21.200 1.200 21.500 5.600 ;
        RECT 22.960 1.200 23.260 5.600 ;
        RECT 23.880 1.200 24.180 5.600 ;
        RECT 25.640 1.200 25.940 5.600 ;
        RECT 27.400 1.200 27.700 5.600 ;
        RECT 29.160 1.200 29.460 5.600 ;
        RECT 30.920 1.200 31.220 5.600 ;
        RECT 32.680 1.200 32.980 5.600 ;
        RECT 34.440 1.200 34.740 5.600 ;
        RECT 36.200 1.200 36.500 5.600 ;
        RECT 37.960 1.200 38.260 5.600 ;
        RECT 39.720 1.200 40.020 5.600 ;
        RECT 41.480 1.200 41.780 5.600 ;
        RECT 43.240 1.200 43.540 5.600 ;
        RECT 45.000 1.200 45.300 5.600 ;
        RECT 46.760 1.200 47.060 5.600 ;
        RECT 48.520 1.200 48.820 5.600 ;
        RECT 50.280 1.200 50.580 5.600 ;
        RECT 52.040 1.200 52.340 5.600 ;
        RECT 52.960 1.200 53.260 5.600 ;
        RECT 54.720 1.200 55.020 5.600 ;
        RECT 56.480 1.200 56.780 5.600 ;
        RECT 58.240 1.200 58.540 5.600 ;
        RECT 60.000 1.200 60.300 5.600 ;
        RECT 61.760 1.200 62.060 5.600 ;
        RECT 63.520 1.200 63.820 5.600 ;
        RECT 65.280 1.200 65.580 5.600 ;
        RECT 67.040 1.200 67.340 5.600 ;
        RECT 68.800 1.200 69.100 5.600 ;
        RECT 70.560 1.200 70.860 5.600 ;
        RECT 72.320 1.200 72.620 5.600 ;
        RECT 74.080 1.200 74.380 5.600 ;
        RECT 75.840 1.200 76.140 5.600 ;
        RECT 77.600 1.200 77.900 5.600 ;
        RECT 79.360 1.200 79.660 5.600 ;
        RECT 81.120 1.200 81.420 5.600 ;
        RECT 82.040 1.200 82.340 5.600 ;
        RECT 83.800 1.200 84.100 5.600 ;
        RECT 85.560 1.200 85.860 5.600 ;
        RECT 87.320 1.200 87.620 5.600 ;
        RECT 89.080 1.200 89.380 5.600 ;
        RECT 101.010 1.200 101.310 6.850 ;
      LAYER Metal2 ;
        RECT 4.160 23.300 88.860 23.600 ;
        RECT 4.160 19.290 4.540 23.300 ;
        RECT 12.900 19.250 13.500 23.300 ;
        RECT 88.260 19.250 88.860 23.300 ;
        RECT 12.275 17.695 14.125 19.250 ;
        RECT 19.475 18.600 21.325 19.250 ;
        RECT 19.475 17.900 23.650 18.600 ;
        RECT 19.475 17.695 21.325 17.900 ;
        RECT 4.160 6.010 4.540 15.910 ;
        RECT 23.350 12.790 23.650 17.900 ;
        RECT 26.655 17.215 30.355 18.770 ;
        RECT 35.605 17.215 39.305 18.770 ;
        RECT 44.555 17.215 48.255 18.770 ;
        RECT 53.505 17.215 57.205 18.770 ;
        RECT 62.455 17.215 66.155 18.770 ;
        RECT 71.405 17.215 75.105 18.770 ;
        RECT 80.435 18.600 82.285 19.250 ;
        RECT 78.110 17.900 82.285 18.600 ;
        RECT 26.680 15.150 28.480 17.215 ;
        RECT 35.630 15.150 37.430 17.215 ;
        RECT 26.680 14.150 37.430 15.150 ;
        RECT 44.580 13.700 46.380 17.215 ;
        RECT 23.310 12.410 23.690 12.790 ;
        RECT 35.630 12.700 46.380 13.700 ;
        RECT 23.350 8.500 23.650 12.410 ;
        RECT 44.580 12.120 46.380 12.700 ;
        RECT 55.380 13.700 57.180 17.215 ;
        RECT 64.330 15.150 66.130 17.215 ;
        RECT 73.280 15.150 75.080 17.215 ;
        RECT 64.330 14.150 75.080 15.150 ;
        RECT 55.380 12.700 66.130 13.700 ;
        RECT 78.110 12.790 78.410 17.900 ;
        RECT 80.435 17.695 82.285 17.900 ;
        RECT 87.635 17.695 89.485 19.250 ;
        RECT 55.380 12.120 57.180 12.700 ;
        RECT 78.070 12.410 78.450 12.790 ;
        RECT 26.655 11.900 30.355 12.120 ;
        RECT 35.605 11.900 39.305 12.120 ;
        RECT 26.655 10.600 39.305 11.900 ;
        RECT 26.655 10.565 30.355 10.600 ;
        RECT 35.605 10.565 39.305 10.600 ;
        RECT 44.555 10.565 48.255 12.120 ;
        RECT 53.505 10.565 57.205 12.120 ;
        RECT 62.455 11.900 66.155 12.120 ;
        RECT 71.405 11.900 75.105 12.120 ;
        RECT 62.455 10.600 75.105 11.900 ;
        RECT 62.455 10.565 66.155 10.600 ;
        RECT 71.405 10.565 75.105 10.600 ;
        RECT 37.265 9.750 37.645 9.790 ;
        RECT 73.065 9.750 73.445 9.790 ;
        RECT 78.110 9.750 78.410 12.410 ;
        RECT 37.265 9.450 78.410 9.750 ;
        RECT 37.265 9.410 37.645 9.450 ;
        RECT 73.065 9.410 73.445 9.450 ;
        RECT 28.315 8.500 28.695 8.540 ;
        RECT 64.115 8.500 64.495 8.540 ;
        RECT 23.350 8.200 64.495 8.500 ;
        RECT 28.315 8.160 28.695 8.200 ;
        RECT 64.115 8.160 64.495 8.200 ;
        RECT 36.040 6.860 36.900 7.240 ;
        RECT 64.860 6.860 65.720 7.240 ;
        RECT 79.470 6.840 83.490 7.220 ;
        RECT 83.110 6.010 83.490 6.840 ;
      LAYER Metal3 ;
        RECT 36.520 6.860 36.900 14.840 ;
        RECT 64.860 6.860 65.240 14.840 ;
  END
END requal_div2_2
END LIBRARY

