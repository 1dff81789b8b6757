VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO requal_div2_2
  CLASS CORE ;
  FOREIGN requal_div2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 103.680 BY 25.200 ;
  SYMMETRY X Y ;
  SITE requal_site ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 24.000 103.680 25.200 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 103.680 1.200 ;
    END
  END VEE
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 445.599976 ;
    PORT
      LAYER Metal1 ;
        RECT 1.480 14.390 2.460 14.770 ;
        RECT 101.220 14.390 102.200 14.770 ;
        RECT 1.190 1.820 1.570 3.190 ;
        RECT 89.610 1.820 89.990 3.190 ;
      LAYER Metal2 ;
        RECT 1.190 2.260 1.570 3.190 ;
        RECT 2.080 2.810 2.460 14.770 ;
        RECT 89.610 2.260 89.990 3.190 ;
        RECT 101.220 2.810 101.600 14.770 ;
      LAYER Metal3 ;
        RECT 0.000 2.700 103.680 3.300 ;
    END
  END VBN
  PIN I
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.220000 ;
    PORT
      LAYER Metal1 ;
        RECT 27.985 19.460 30.945 22.220 ;
        RECT 27.615 19.020 33.130 19.460 ;
        RECT 50.850 16.980 51.230 17.050 ;
        RECT 36.515 16.740 40.315 16.980 ;
        RECT 50.850 16.740 58.215 16.980 ;
        RECT 32.750 16.350 33.130 16.390 ;
        RECT 36.700 16.350 37.000 16.740 ;
        RECT 50.850 16.670 51.230 16.740 ;
        RECT 32.750 16.050 37.000 16.350 ;
        RECT 32.750 16.010 33.130 16.050 ;
        RECT 36.700 15.450 37.000 16.050 ;
        RECT 45.515 12.750 49.215 12.810 ;
        RECT 50.850 12.750 51.230 12.790 ;
        RECT 45.515 12.450 51.230 12.750 ;
        RECT 45.515 12.370 49.215 12.450 ;
        RECT 50.850 12.410 51.230 12.450 ;
      LAYER Metal2 ;
        RECT 30.550 20.050 30.930 20.090 ;
        RECT 30.550 19.750 51.190 20.050 ;
        RECT 30.550 19.710 30.930 19.750 ;
        RECT 32.750 15.410 33.130 19.430 ;
        RECT 43.060 17.800 43.340 19.750 ;
        RECT 50.890 17.050 51.190 19.750 ;
        RECT 50.850 16.670 51.230 17.050 ;
        RECT 50.890 12.790 51.190 16.670 ;
        RECT 50.850 12.410 51.230 12.790 ;
    END
  END I
  PIN I_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.220000 ;
    PORT
      LAYER Metal1 ;
        RECT 39.700 19.460 40.080 21.790 ;
        RECT 45.885 19.460 48.845 22.220 ;
        RECT 34.750 19.020 40.265 19.460 ;
        RECT 45.515 19.020 49.215 19.460 ;
        RECT 27.565 16.740 31.365 16.980 ;
        RECT 30.880 15.750 31.180 16.740 ;
        RECT 34.750 15.750 35.130 15.790 ;
        RECT 30.880 15.450 35.130 15.750 ;
        RECT 34.750 15.410 35.130 15.450 ;
        RECT 53.600 10.330 53.980 10.400 ;
        RECT 53.600 10.090 58.215 10.330 ;
        RECT 53.600 10.020 53.980 10.090 ;
      LAYER Metal2 ;
        RECT 39.700 21.750 40.080 21.790 ;
        RECT 47.175 21.750 47.555 21.790 ;
        RECT 39.700 21.450 53.940 21.750 ;
        RECT 39.700 21.410 40.080 21.450 ;
        RECT 41.140 20.300 41.420 21.450 ;
        RECT 47.175 21.410 47.555 21.450 ;
        RECT 34.750 15.410 35.130 19.430 ;
        RECT 53.640 10.400 53.940 21.450 ;
        RECT 53.600 10.020 53.980 10.400 ;
    END
  END I_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.220000 ;
    PORT
      LAYER Metal1 ;
        RECT 52.450 20.050 52.830 20.090 ;
        RECT 54.250 20.050 54.630 20.090 ;
        RECT 52.450 19.750 54.630 20.050 ;
        RECT 52.450 19.710 52.830 19.750 ;
        RECT 54.250 19.710 54.630 19.750 ;
        RECT 63.785 19.460 66.745 22.220 ;
        RECT 63.415 19.020 68.930 19.460 ;
        RECT 72.315 16.740 76.115 16.980 ;
        RECT 68.550 15.750 68.930 15.790 ;
        RECT 72.500 15.750 72.800 16.740 ;
        RECT 68.550 15.450 72.800 15.750 ;
        RECT 68.550 15.410 68.930 15.450 ;
        RECT 52.450 12.750 52.830 12.790 ;
        RECT 54.465 12.750 58.165 12.810 ;
        RECT 52.450 12.450 58.165 12.750 ;
        RECT 52.450 12.410 52.830 12.450 ;
        RECT 54.465 12.370 58.165 12.450 ;
        RECT 52.450 10.330 52.830 10.400 ;
        RECT 45.465 10.090 52.830 10.330 ;
        RECT 52.450 10.020 52.830 10.090 ;
      LAYER Metal2 ;
        RECT 52.450 19.710 52.830 20.090 ;
        RECT 54.250 20.050 54.630 20.090 ;
        RECT 63.800 20.050 64.180 20.090 ;
        RECT 54.250 19.750 64.180 20.050 ;
        RECT 54.250 19.710 54.630 19.750 ;
        RECT 52.490 12.790 52.790 19.710 ;
        RECT 60.340 17.800 60.620 19.750 ;
        RECT 63.800 19.710 64.180 19.750 ;
        RECT 68.550 15.410 68.930 19.430 ;
        RECT 52.450 12.410 52.830 12.790 ;
        RECT 52.490 10.400 52.790 12.410 ;
        RECT 52.450 10.020 52.830 10.400 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.220000 ;
    PORT
      LAYER Metal1 ;
        RECT 54.250 21.150 54.630 21.190 ;
        RECT 49.740 20.850 54.630 21.150 ;
        RECT 49.740 16.980 50.040 20.850 ;
        RECT 54.250 20.810 54.630 20.850 ;
        RECT 54.835 19.460 57.795 22.220 ;
        RECT 70.550 19.460 70.930 21.790 ;
        RECT 54.465 19.020 58.165 19.460 ;
        RECT 70.550 19.020 76.065 19.460 ;
        RECT 45.465 16.740 50.040 16.980 ;
        RECT 63.365 16.740 67.165 16.980 ;
        RECT 49.740 16.710 50.040 16.740 ;
        RECT 66.680 16.350 66.980 16.740 ;
        RECT 70.550 16.350 70.930 16.390 ;
        RECT 66.680 16.050 70.930 16.350 ;
        RECT 66.680 15.450 66.980 16.050 ;
        RECT 70.550 16.010 70.930 16.050 ;
      LAYER Metal2 ;
        RECT 56.125 21.750 56.505 21.790 ;
        RECT 70.550 21.750 70.930 21.790 ;
        RECT 54.290 21.450 70.930 21.750 ;
        RECT 54.290 21.190 54.590 21.450 ;
        RECT 56.125 21.410 56.505 21.450 ;
        RECT 54.250 20.810 54.630 21.190 ;
        RECT 69.460 20.300 69.740 21.450 ;
        RECT 70.550 21.410 70.930 21.450 ;
        RECT 70.550 15.410 70.930 19.430 ;
    END
  END Q_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.290 17.460 12.670 17.530 ;
        RECT 12.290 17.220 15.175 17.460 ;
        RECT 12.290 17.150 12.670 17.220 ;
      LAYER Metal2 ;
        RECT 12.340 17.530 12.620 18.340 ;
        RECT 12.290 17.150 12.670 17.530 ;
        RECT 12.340 16.340 12.620 17.150 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 91.010 17.460 91.390 17.530 ;
        RECT 88.505 17.220 91.390 17.460 ;
        RECT 91.010 17.150 91.390 17.220 ;
      LAYER Metal2 ;
        RECT 91.060 17.530 91.340 18.340 ;
        RECT 91.010 17.150 91.390 17.530 ;
        RECT 91.060 16.340 91.340 17.150 ;
    END
  END CK_N
  OBS
      LAYER Metal1 ;
        RECT 7.020 20.370 15.125 20.670 ;
        RECT 9.500 19.730 15.125 20.370 ;
        RECT 88.555 20.370 96.660 20.670 ;
        RECT 88.555 19.730 94.180 20.370 ;
        RECT 4.160 19.630 4.540 19.670 ;
        RECT 3.620 19.330 5.080 19.630 ;
        RECT 9.500 19.490 16.750 19.730 ;
        RECT 4.160 19.290 4.540 19.330 ;
        RECT 13.850 17.695 14.550 19.250 ;
        RECT 16.450 17.460 16.750 19.490 ;
        RECT 86.930 19.490 94.180 19.730 ;
        RECT 21.050 17.695 21.750 19.250 ;
        RECT 16.450 17.220 22.375 17.460 ;
        RECT 28.190 17.215 28.890 18.770 ;
        RECT 30.040 17.215 30.740 18.770 ;
        RECT 37.140 17.215 37.840 18.770 ;
        RECT 38.990 17.215 39.690 18.770 ;
        RECT 46.090 17.215 46.790 18.770 ;
        RECT 47.940 17.215 48.640 18.770 ;
        RECT 55.040 17.215 55.740 18.770 ;
        RECT 56.890 17.215 57.590 18.770 ;
        RECT 63.990 17.215 64.690 18.770 ;
        RECT 65.840 17.215 66.540 18.770 ;
        RECT 72.940 17.215 73.640 18.770 ;
        RECT 74.790 17.215 75.490 18.770 ;
        RECT 81.930 17.695 82.630 19.250 ;
        RECT 86.930 17.460 87.230 19.490 ;
        RECT 89.130 17.695 89.830 19.250 ;
        RECT 81.305 17.220 87.230 17.460 ;
        RECT 4.160 15.870 4.540 15.910 ;
        RECT 3.620 15.570 5.080 15.870 ;
        RECT 4.160 15.530 4.540 15.570 ;
        RECT 27.680 12.810 31.250 15.150 ;
        RECT 36.630 12.810 40.200 13.700 ;
        RECT 41.060 13.010 41.440 13.390 ;
        RECT 62.240 13.010 62.620 13.390 ;
        RECT 22.580 12.740 23.690 12.790 ;
        RECT 21.620 12.440 23.690 12.740 ;
        RECT 22.580 12.410 23.690 12.440 ;
        RECT 27.615 12.370 31.315 12.810 ;
        RECT 36.565 12.370 40.265 12.810 ;
        RECT 28.190 10.565 28.890 12.120 ;
        RECT 30.040 10.565 30.740 12.120 ;
        RECT 27.565 10.090 31.365 10.330 ;
        RECT 29.275 8.160 29.655 10.090 ;
        RECT 32.940 8.440 34.940 11.900 ;
        RECT 37.140 10.565 37.840 12.120 ;
        RECT 38.990 10.565 39.690 12.120 ;
        RECT 36.515 10.090 40.315 10.330 ;
        RECT 38.225 9.410 38.605 10.090 ;
        RECT 31.710 7.550 36.170 8.440 ;
        RECT 37.040 7.240 37.340 7.280 ;
        RECT 21.620 6.880 22.580 7.180 ;
        RECT 21.620 6.600 22.380 6.880 ;
        RECT 37.000 6.860 37.380 7.240 ;
        RECT 37.040 6.820 37.340 6.860 ;
        RECT 41.100 6.800 41.400 13.010 ;
        RECT 46.090 10.565 46.790 12.120 ;
        RECT 47.940 10.565 48.640 12.120 ;
        RECT 55.040 10.565 55.740 12.120 ;
        RECT 56.890 10.565 57.590 12.120 ;
        RECT 62.280 6.800 62.580 13.010 ;
        RECT 63.480 12.810 67.050 13.700 ;
        RECT 72.430 12.810 76.000 15.150 ;
        RECT 63.415 12.370 67.115 12.810 ;
        RECT 72.365 12.370 76.065 12.810 ;
        RECT 79.990 12.740 81.100 12.790 ;
        RECT 79.990 12.440 82.060 12.740 ;
        RECT 79.990 12.410 81.100 12.440 ;
        RECT 63.990 10.565 64.690 12.120 ;
        RECT 65.840 10.565 66.540 12.120 ;
        RECT 63.365 10.090 67.165 10.330 ;
        RECT 65.075 8.160 65.455 10.090 ;
        RECT 68.740 8.440 70.740 11.900 ;
        RECT 72.940 10.565 73.640 12.120 ;
        RECT 74.790 10.565 75.490 12.120 ;
        RECT 72.315 10.090 76.115 10.330 ;
        RECT 74.025 9.410 74.405 10.090 ;
        RECT 67.510 7.550 71.970 8.440 ;
        RECT 66.340 7.240 66.640 7.280 ;
        RECT 66.300 6.860 66.680 7.240 ;
        RECT 81.100 6.880 82.060 7.180 ;
        RECT 66.340 6.820 66.640 6.860 ;
        RECT 81.100 6.600 81.860 6.880 ;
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
        RECT 81.100 6.000 88.500 6.600 ;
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
        RECT 82.920 5.800 88.500 6.000 ;
        RECT 82.920 1.600 83.220 5.800 ;
        RECT 84.680 1.600 84.980 5.800 ;
        RECT 86.440 1.600 86.740 5.800 ;
        RECT 88.200 1.600 88.500 5.800 ;
        RECT 20.475 19.490 22.325 24.000 ;
        RECT 81.355 19.490 83.205 24.000 ;
        RECT 1.070 7.100 1.230 14.200 ;
        RECT 5.950 7.100 6.110 14.200 ;
        RECT 10.830 7.100 10.990 14.200 ;
        RECT 15.710 7.100 15.870 14.200 ;
        RECT 20.590 7.100 20.750 14.200 ;
        RECT 0.450 6.850 20.750 7.100 ;
        RECT 82.930 7.100 83.090 14.200 ;
        RECT 87.810 7.100 87.970 14.200 ;
        RECT 92.690 7.100 92.850 14.200 ;
        RECT 97.570 7.100 97.730 14.200 ;
        RECT 102.450 7.100 102.610 14.200 ;
        RECT 82.930 6.850 103.230 7.100 ;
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
        RECT 102.930 1.200 103.230 6.850 ;
      LAYER Metal2 ;
        RECT 4.160 23.300 89.780 23.600 ;
        RECT 4.160 19.290 4.540 23.300 ;
        RECT 13.900 19.250 14.500 23.300 ;
        RECT 89.180 19.250 89.780 23.300 ;
        RECT 13.275 17.695 15.125 19.250 ;
        RECT 20.475 18.600 22.325 19.250 ;
        RECT 20.475 17.900 23.650 18.600 ;
        RECT 20.475 17.695 22.325 17.900 ;
        RECT 4.160 6.010 4.540 15.910 ;
        RECT 23.350 12.790 23.650 17.900 ;
        RECT 27.615 17.215 31.315 18.770 ;
        RECT 36.565 17.215 40.265 18.770 ;
        RECT 45.515 17.215 49.215 18.770 ;
        RECT 54.465 17.215 58.165 18.770 ;
        RECT 63.415 17.215 67.115 18.770 ;
        RECT 72.365 17.215 76.065 18.770 ;
        RECT 81.355 18.600 83.205 19.250 ;
        RECT 80.030 17.900 83.205 18.600 ;
        RECT 27.640 15.150 29.440 17.215 ;
        RECT 36.590 15.150 38.390 17.215 ;
        RECT 27.640 14.150 38.390 15.150 ;
        RECT 45.540 13.700 47.340 17.215 ;
        RECT 23.310 12.410 23.690 12.790 ;
        RECT 36.590 12.700 47.340 13.700 ;
        RECT 23.350 8.500 23.650 12.410 ;
        RECT 45.540 12.120 47.340 12.700 ;
        RECT 56.340 13.700 58.140 17.215 ;
        RECT 65.290 15.150 67.090 17.215 ;
        RECT 74.240 15.150 76.040 17.215 ;
        RECT 65.290 14.150 76.040 15.150 ;
        RECT 56.340 12.700 67.090 13.700 ;
        RECT 80.030 12.790 80.330 17.900 ;
        RECT 81.355 17.695 83.205 17.900 ;
        RECT 88.555 17.695 90.405 19.250 ;
        RECT 56.340 12.120 58.140 12.700 ;
        RECT 79.990 12.410 80.370 12.790 ;
        RECT 27.615 11.900 31.315 12.120 ;
        RECT 36.565 11.900 40.265 12.120 ;
        RECT 27.615 10.600 40.265 11.900 ;
        RECT 27.615 10.565 31.315 10.600 ;
        RECT 36.565 10.565 40.265 10.600 ;
        RECT 45.515 10.565 49.215 12.120 ;
        RECT 54.465 10.565 58.165 12.120 ;
        RECT 63.415 11.900 67.115 12.120 ;
        RECT 72.365 11.900 76.065 12.120 ;
        RECT 63.415 10.600 76.065 11.900 ;
        RECT 63.415 10.565 67.115 10.600 ;
        RECT 72.365 10.565 76.065 10.600 ;
        RECT 38.225 9.750 38.605 9.790 ;
        RECT 74.025 9.750 74.405 9.790 ;
        RECT 80.030 9.750 80.330 12.410 ;
        RECT 38.225 9.450 80.330 9.750 ;
        RECT 38.225 9.410 38.605 9.450 ;
        RECT 74.025 9.410 74.405 9.450 ;
        RECT 29.275 8.500 29.655 8.540 ;
        RECT 65.075 8.500 65.455 8.540 ;
        RECT 23.350 8.200 65.455 8.500 ;
        RECT 29.275 8.160 29.655 8.200 ;
        RECT 65.075 8.160 65.455 8.200 ;
        RECT 37.000 6.860 37.860 7.240 ;
        RECT 65.820 6.860 66.680 7.240 ;
      LAYER Metal3 ;
        RECT 37.480 6.860 37.860 14.840 ;
        RECT 65.820 6.860 66.200 14.840 ;
  END
END requal_div2_2
END LIBRARY

