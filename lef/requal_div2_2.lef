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
        RECT 6.480 1.820 6.860 3.190 ;
        RECT 94.900 1.820 95.280 3.190 ;
      LAYER Metal2 ;
        RECT 2.080 2.810 2.460 14.770 ;
        RECT 6.480 2.260 6.860 3.190 ;
        RECT 94.900 2.260 95.280 3.190 ;
        RECT 99.300 2.810 99.680 14.770 ;
      LAYER Metal3 ;
        RECT 0.000 2.700 101.760 3.300 ;
    END
  END VBN
  PIN I
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 21.691399 ;
    ANTENNADIFFAREA 2.220000 ;
    PORT
      LAYER Metal1 ;
        RECT 10.090 18.190 10.470 20.090 ;
        RECT 16.365 19.460 16.745 20.090 ;
        RECT 32.975 19.460 35.935 22.220 ;
        RECT 14.705 19.020 18.405 19.460 ;
        RECT 32.605 19.020 36.305 19.460 ;
        RECT 9.890 17.810 10.470 18.190 ;
        RECT 10.090 16.980 10.470 17.810 ;
        RECT 5.705 16.740 10.470 16.980 ;
        RECT 58.290 16.980 58.670 19.890 ;
        RECT 58.290 16.740 69.205 16.980 ;
      LAYER Metal2 ;
        RECT 10.090 19.850 10.470 19.890 ;
        RECT 16.365 19.850 16.745 19.890 ;
        RECT 34.265 19.850 34.645 19.890 ;
        RECT 58.290 19.850 58.670 19.890 ;
        RECT 10.090 19.550 58.670 19.850 ;
        RECT 10.090 19.510 10.470 19.550 ;
        RECT 16.365 19.510 16.745 19.550 ;
        RECT 34.265 19.510 34.645 19.550 ;
        RECT 58.290 19.510 58.670 19.550 ;
        RECT 9.940 18.190 10.220 19.000 ;
        RECT 9.890 17.810 10.270 18.190 ;
        RECT 9.940 17.000 10.220 17.810 ;
    END
  END I
  PIN I_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 21.691399 ;
    ANTENNADIFFAREA 2.220000 ;
    PORT
      LAYER Metal1 ;
        RECT 7.415 19.460 7.795 21.790 ;
        RECT 5.755 19.020 9.455 19.460 ;
        RECT 13.740 18.190 14.120 21.790 ;
        RECT 24.025 19.460 26.985 22.220 ;
        RECT 60.690 21.410 61.070 23.690 ;
        RECT 23.655 19.020 27.355 19.460 ;
        RECT 13.730 17.810 14.120 18.190 ;
        RECT 13.740 16.980 14.120 17.810 ;
        RECT 73.390 16.980 73.770 23.690 ;
        RECT 13.740 16.740 18.455 16.980 ;
        RECT 73.390 16.740 78.155 16.980 ;
      LAYER Metal2 ;
        RECT 60.690 23.650 61.070 23.690 ;
        RECT 73.390 23.650 73.770 23.690 ;
        RECT 60.690 23.350 73.770 23.650 ;
        RECT 60.690 23.310 61.070 23.350 ;
        RECT 73.390 23.310 73.770 23.350 ;
        RECT 7.415 21.750 7.795 21.790 ;
        RECT 13.740 21.750 14.120 21.790 ;
        RECT 25.315 21.750 25.695 21.790 ;
        RECT 60.690 21.750 61.070 21.790 ;
        RECT 7.415 21.450 61.070 21.750 ;
        RECT 7.415 21.410 7.795 21.450 ;
        RECT 13.740 21.410 14.120 21.450 ;
        RECT 25.315 21.410 25.695 21.450 ;
        RECT 60.690 21.410 61.070 21.450 ;
        RECT 13.780 18.190 14.060 19.000 ;
        RECT 13.730 17.810 14.110 18.190 ;
        RECT 13.780 17.000 14.060 17.810 ;
    END
  END I_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 21.691399 ;
    ANTENNADIFFAREA 2.220000 ;
    PORT
      LAYER Metal1 ;
        RECT 43.090 16.980 43.470 18.690 ;
        RECT 61.890 18.310 62.270 21.790 ;
        RECT 74.775 19.460 77.735 22.220 ;
        RECT 74.405 19.020 78.105 19.460 ;
        RECT 87.640 18.190 88.020 21.790 ;
        RECT 93.965 19.460 94.345 21.790 ;
        RECT 92.305 19.020 96.005 19.460 ;
        RECT 87.640 17.810 88.030 18.190 ;
        RECT 87.640 16.980 88.020 17.810 ;
        RECT 32.555 16.740 43.470 16.980 ;
        RECT 83.305 16.740 88.020 16.980 ;
      LAYER Metal2 ;
        RECT 61.890 21.750 62.270 21.790 ;
        RECT 76.065 21.750 76.445 21.790 ;
        RECT 87.640 21.750 88.020 21.790 ;
        RECT 93.965 21.750 94.345 21.790 ;
        RECT 61.890 21.450 94.345 21.750 ;
        RECT 61.890 21.410 62.270 21.450 ;
        RECT 76.065 21.410 76.445 21.450 ;
        RECT 87.640 21.410 88.020 21.450 ;
        RECT 93.965 21.410 94.345 21.450 ;
        RECT 43.090 18.650 43.470 18.690 ;
        RECT 61.890 18.650 62.270 18.690 ;
        RECT 43.090 18.350 62.270 18.650 ;
        RECT 43.090 18.310 43.470 18.350 ;
        RECT 61.890 18.310 62.270 18.350 ;
        RECT 87.700 18.190 87.980 19.000 ;
        RECT 87.650 17.810 88.030 18.190 ;
        RECT 87.700 17.000 87.980 17.810 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 21.691399 ;
    ANTENNADIFFAREA 2.220000 ;
    PORT
      LAYER Metal1 ;
        RECT 27.990 16.980 28.370 23.690 ;
        RECT 59.490 19.510 59.870 23.690 ;
        RECT 65.825 19.460 68.785 22.220 ;
        RECT 85.015 19.460 85.395 20.090 ;
        RECT 65.455 19.020 69.155 19.460 ;
        RECT 83.355 19.020 87.055 19.460 ;
        RECT 23.605 16.740 28.370 16.980 ;
        RECT 91.290 18.190 91.670 20.090 ;
        RECT 91.290 17.810 91.870 18.190 ;
        RECT 91.290 16.980 91.670 17.810 ;
        RECT 91.290 16.740 96.055 16.980 ;
      LAYER Metal2 ;
        RECT 27.990 23.650 28.370 23.690 ;
        RECT 59.490 23.650 59.870 23.690 ;
        RECT 27.990 23.350 59.870 23.650 ;
        RECT 27.990 23.310 28.370 23.350 ;
        RECT 59.490 23.310 59.870 23.350 ;
        RECT 59.490 19.850 59.870 19.890 ;
        RECT 67.115 19.850 67.495 19.890 ;
        RECT 85.015 19.850 85.395 19.890 ;
        RECT 91.290 19.850 91.670 19.890 ;
        RECT 59.490 19.550 91.670 19.850 ;
        RECT 59.490 19.510 59.870 19.550 ;
        RECT 67.115 19.510 67.495 19.550 ;
        RECT 85.015 19.510 85.395 19.550 ;
        RECT 91.290 19.510 91.670 19.550 ;
        RECT 91.540 18.190 91.820 19.000 ;
        RECT 91.490 17.810 91.870 18.190 ;
        RECT 91.540 17.000 91.820 17.810 ;
    END
  END Q_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal1 ;
        RECT 45.410 15.760 45.790 15.830 ;
        RECT 45.410 15.520 48.305 15.760 ;
        RECT 45.410 15.450 45.790 15.520 ;
      LAYER Metal2 ;
        RECT 45.460 15.830 45.740 16.640 ;
        RECT 45.410 15.450 45.790 15.830 ;
        RECT 45.460 14.640 45.740 15.450 ;
    END
  END CK
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 5.571800 ;
    PORT
      LAYER Metal1 ;
        RECT 55.970 15.760 56.350 15.830 ;
        RECT 53.455 15.520 56.350 15.760 ;
        RECT 55.970 15.450 56.350 15.520 ;
      LAYER Metal2 ;
        RECT 56.020 15.830 56.300 16.640 ;
        RECT 55.970 15.450 56.350 15.830 ;
        RECT 56.020 14.640 56.300 15.450 ;
    END
  END CK_N
  OBS
      LAYER Metal1 ;
        RECT 45.850 20.770 48.810 21.070 ;
        RECT 52.950 20.770 55.910 21.070 ;
        RECT 6.330 17.215 7.030 18.770 ;
        RECT 8.180 17.215 8.880 18.770 ;
        RECT 15.280 17.215 15.980 18.770 ;
        RECT 17.130 17.215 17.830 18.770 ;
        RECT 24.230 17.215 24.930 18.770 ;
        RECT 26.080 17.215 26.780 18.770 ;
        RECT 33.180 17.215 33.880 18.770 ;
        RECT 35.030 17.215 35.730 18.770 ;
        RECT 46.480 18.090 48.180 20.770 ;
        RECT 44.590 18.030 48.180 18.090 ;
        RECT 53.580 18.090 55.280 20.770 ;
        RECT 53.580 18.030 57.170 18.090 ;
        RECT 44.590 17.790 48.255 18.030 ;
        RECT 53.505 17.790 57.170 18.030 ;
        RECT 44.590 17.710 46.480 17.790 ;
        RECT 55.280 17.710 57.170 17.790 ;
        RECT 46.980 15.995 47.680 17.550 ;
        RECT 54.080 15.995 54.780 17.550 ;
        RECT 66.030 17.215 66.730 18.770 ;
        RECT 67.880 17.215 68.580 18.770 ;
        RECT 74.980 17.215 75.680 18.770 ;
        RECT 76.830 17.215 77.530 18.770 ;
        RECT 83.930 17.215 84.630 18.770 ;
        RECT 85.780 17.215 86.480 18.770 ;
        RECT 92.880 17.215 93.580 18.770 ;
        RECT 94.730 17.215 95.430 18.770 ;
        RECT 23.720 12.810 27.290 15.150 ;
        RECT 32.670 12.810 36.240 13.700 ;
        RECT 37.100 13.010 37.480 13.390 ;
        RECT 64.280 13.010 64.660 13.390 ;
        RECT 23.655 12.370 27.355 12.810 ;
        RECT 32.605 12.370 36.305 12.810 ;
        RECT 24.230 10.565 24.930 12.120 ;
        RECT 26.080 10.565 26.780 12.120 ;
        RECT 23.605 10.090 27.405 10.330 ;
        RECT 25.315 7.510 25.695 10.090 ;
        RECT 28.980 8.440 30.980 11.900 ;
        RECT 33.180 10.565 33.880 12.120 ;
        RECT 35.030 10.565 35.730 12.120 ;
        RECT 32.555 10.090 36.355 10.330 ;
        RECT 34.265 9.310 34.645 10.090 ;
        RECT 27.750 7.550 32.210 8.440 ;
        RECT 33.080 7.240 33.380 7.280 ;
        RECT 33.040 6.860 33.420 7.240 ;
        RECT 33.080 6.820 33.380 6.860 ;
        RECT 37.140 6.800 37.440 13.010 ;
        RECT 41.250 12.440 42.730 12.740 ;
        RECT 42.210 12.310 42.730 12.440 ;
        RECT 42.430 7.890 42.730 12.310 ;
        RECT 59.030 12.440 60.510 12.740 ;
        RECT 59.030 12.310 59.550 12.440 ;
        RECT 50.150 11.200 51.610 11.900 ;
        RECT 44.590 9.110 44.970 10.090 ;
        RECT 45.780 9.345 46.480 10.900 ;
        RECT 44.590 8.870 47.105 9.110 ;
        RECT 42.390 7.510 42.770 7.890 ;
        RECT 48.590 7.510 48.970 10.190 ;
        RECT 52.790 8.710 53.170 10.190 ;
        RECT 55.280 9.345 55.980 10.900 ;
        RECT 56.790 9.110 57.170 10.090 ;
        RECT 59.030 9.690 59.330 12.310 ;
        RECT 58.990 9.310 59.370 9.690 ;
        RECT 54.655 8.870 57.170 9.110 ;
        RECT 50.150 7.570 51.610 7.870 ;
        RECT 41.300 7.180 42.160 7.310 ;
        RECT 41.250 6.880 42.210 7.180 ;
        RECT 50.180 6.600 51.580 7.570 ;
        RECT 59.600 7.180 60.460 7.310 ;
        RECT 59.550 6.880 60.510 7.180 ;
        RECT 64.320 6.800 64.620 13.010 ;
        RECT 65.520 12.810 69.090 13.700 ;
        RECT 74.470 12.810 78.040 15.150 ;
        RECT 65.455 12.370 69.155 12.810 ;
        RECT 74.405 12.370 78.105 12.810 ;
        RECT 66.030 10.565 66.730 12.120 ;
        RECT 67.880 10.565 68.580 12.120 ;
        RECT 65.405 10.090 69.205 10.330 ;
        RECT 67.115 7.510 67.495 10.090 ;
        RECT 70.780 8.440 72.780 11.900 ;
        RECT 74.980 10.565 75.680 12.120 ;
        RECT 76.830 10.565 77.530 12.120 ;
        RECT 74.355 10.090 78.155 10.330 ;
        RECT 76.065 9.310 76.445 10.090 ;
        RECT 69.550 7.550 74.010 8.440 ;
        RECT 68.380 7.240 68.680 7.280 ;
        RECT 68.340 6.860 68.720 7.240 ;
        RECT 68.380 6.820 68.680 6.860 ;
        RECT 7.970 5.800 13.550 6.600 ;
        RECT 7.970 1.600 8.270 5.800 ;
        RECT 9.730 1.600 10.030 5.800 ;
        RECT 11.490 1.600 11.790 5.800 ;
        RECT 13.250 1.600 13.550 5.800 ;
        RECT 15.930 5.800 42.630 6.600 ;
        RECT 15.930 1.600 16.230 5.800 ;
        RECT 17.690 1.600 17.990 5.800 ;
        RECT 19.450 1.600 19.750 5.800 ;
        RECT 21.210 1.600 21.510 5.800 ;
        RECT 22.970 1.600 23.270 5.800 ;
        RECT 24.730 1.600 25.030 5.800 ;
        RECT 26.490 1.600 26.790 5.800 ;
        RECT 28.250 1.600 28.550 5.800 ;
        RECT 30.010 1.600 30.310 5.800 ;
        RECT 31.770 1.600 32.070 5.800 ;
        RECT 33.530 1.600 33.830 5.800 ;
        RECT 35.290 1.600 35.590 5.800 ;
        RECT 37.050 1.600 37.350 5.800 ;
        RECT 38.810 1.600 39.110 5.800 ;
        RECT 40.570 1.600 40.870 5.800 ;
        RECT 42.330 1.600 42.630 5.800 ;
        RECT 45.010 5.800 57.630 6.600 ;
        RECT 45.010 1.600 45.310 5.800 ;
        RECT 46.770 1.600 47.070 5.800 ;
        RECT 48.530 1.600 48.830 5.800 ;
        RECT 50.290 1.600 50.590 5.800 ;
        RECT 52.050 1.600 52.350 5.800 ;
        RECT 53.810 1.600 54.110 5.800 ;
        RECT 55.570 1.600 55.870 5.800 ;
        RECT 57.330 1.600 57.630 5.800 ;
        RECT 59.130 5.800 85.830 6.600 ;
        RECT 59.130 1.600 59.430 5.800 ;
        RECT 60.890 1.600 61.190 5.800 ;
        RECT 62.650 1.600 62.950 5.800 ;
        RECT 64.410 1.600 64.710 5.800 ;
        RECT 66.170 1.600 66.470 5.800 ;
        RECT 67.930 1.600 68.230 5.800 ;
        RECT 69.690 1.600 69.990 5.800 ;
        RECT 71.450 1.600 71.750 5.800 ;
        RECT 73.210 1.600 73.510 5.800 ;
        RECT 74.970 1.600 75.270 5.800 ;
        RECT 76.730 1.600 77.030 5.800 ;
        RECT 78.490 1.600 78.790 5.800 ;
        RECT 80.250 1.600 80.550 5.800 ;
        RECT 82.010 1.600 82.310 5.800 ;
        RECT 83.770 1.600 84.070 5.800 ;
        RECT 85.530 1.600 85.830 5.800 ;
        RECT 88.210 5.800 93.790 6.600 ;
        RECT 88.210 1.600 88.510 5.800 ;
        RECT 89.970 1.600 90.270 5.800 ;
        RECT 91.730 1.600 92.030 5.800 ;
        RECT 93.490 1.600 93.790 5.800 ;
        RECT 24.025 23.980 26.985 24.000 ;
        RECT 32.975 23.980 35.935 24.000 ;
        RECT 50.380 12.900 51.380 24.000 ;
        RECT 65.825 23.980 68.785 24.000 ;
        RECT 74.775 23.980 77.735 24.000 ;
        RECT 45.230 12.400 56.530 12.900 ;
        RECT 45.230 11.380 47.030 12.400 ;
        RECT 54.730 11.380 56.530 12.400 ;
        RECT 45.205 11.140 47.055 11.380 ;
        RECT 54.705 11.140 56.555 11.380 ;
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
        RECT 7.090 1.200 7.390 5.600 ;
        RECT 8.850 1.200 9.150 5.600 ;
        RECT 10.610 1.200 10.910 5.600 ;
        RECT 12.370 1.200 12.670 5.600 ;
        RECT 14.130 1.200 14.430 5.600 ;
        RECT 15.050 1.200 15.350 5.600 ;
        RECT 16.810 1.200 17.110 5.600 ;
        RECT 18.570 1.200 18.870 5.600 ;
        RECT 20.330 1.200 20.630 5.600 ;
        RECT 22.090 1.200 22.390 5.600 ;
        RECT 23.850 1.200 24.150 5.600 ;
        RECT 25.610 1.200 25.910 5.600 ;
        RECT 27.370 1.200 27.670 5.600 ;
        RECT 29.130 1.200 29.430 5.600 ;
        RECT 30.890 1.200 31.190 5.600 ;
        RECT 32.650 1.200 32.950 5.600 ;
        RECT 34.410 1.200 34.710 5.600 ;
        RECT 36.170 1.200 36.470 5.600 ;
        RECT 37.930 1.200 38.230 5.600 ;
        RECT 39.690 1.200 39.990 5.600 ;
        RECT 41.450 1.200 41.750 5.600 ;
        RECT 43.210 1.200 43.510 5.600 ;
        RECT 44.130 1.200 44.430 5.600 ;
        RECT 45.890 1.200 46.190 5.600 ;
        RECT 47.650 1.200 47.950 5.600 ;
        RECT 49.410 1.200 49.710 5.600 ;
        RECT 51.170 1.200 51.470 5.600 ;
        RECT 52.930 1.200 53.230 5.600 ;
        RECT 54.690 1.200 54.990 5.600 ;
        RECT 56.450 1.200 56.750 5.600 ;
        RECT 58.250 1.200 58.550 5.600 ;
        RECT 60.010 1.200 60.310 5.600 ;
        RECT 61.770 1.200 62.070 5.600 ;
        RECT 63.530 1.200 63.830 5.600 ;
        RECT 65.290 1.200 65.590 5.600 ;
        RECT 67.050 1.200 67.350 5.600 ;
        RECT 68.810 1.200 69.110 5.600 ;
        RECT 70.570 1.200 70.870 5.600 ;
        RECT 72.330 1.200 72.630 5.600 ;
        RECT 74.090 1.200 74.390 5.600 ;
        RECT 75.850 1.200 76.150 5.600 ;
        RECT 77.610 1.200 77.910 5.600 ;
        RECT 79.370 1.200 79.670 5.600 ;
        RECT 81.130 1.200 81.430 5.600 ;
        RECT 82.890 1.200 83.190 5.600 ;
        RECT 84.650 1.200 84.950 5.600 ;
        RECT 86.410 1.200 86.710 5.600 ;
        RECT 87.330 1.200 87.630 5.600 ;
        RECT 89.090 1.200 89.390 5.600 ;
        RECT 90.850 1.200 91.150 5.600 ;
        RECT 92.610 1.200 92.910 5.600 ;
        RECT 94.370 1.200 94.670 5.600 ;
        RECT 101.010 1.200 101.310 6.850 ;
      LAYER Metal2 ;
        RECT 5.755 17.215 9.455 18.770 ;
        RECT 14.705 17.215 18.405 18.770 ;
        RECT 23.655 18.600 27.355 18.770 ;
        RECT 32.605 18.600 36.305 18.770 ;
        RECT 23.655 17.400 36.305 18.600 ;
        RECT 65.455 18.600 69.155 18.770 ;
        RECT 74.405 18.600 78.105 18.770 ;
        RECT 44.590 17.710 44.970 18.090 ;
        RECT 56.790 17.710 57.170 18.090 ;
        RECT 23.655 17.215 27.355 17.400 ;
        RECT 32.605 17.215 36.305 17.400 ;
        RECT 5.780 15.150 7.580 17.215 ;
        RECT 14.730 15.150 16.530 17.215 ;
        RECT 5.780 14.150 33.980 15.150 ;
        RECT 34.480 13.700 36.280 17.215 ;
        RECT 32.630 12.700 37.480 13.700 ;
        RECT 23.655 11.900 27.355 12.120 ;
        RECT 32.605 11.900 36.305 12.120 ;
        RECT 23.655 10.600 36.305 11.900 ;
        RECT 23.655 10.565 27.355 10.600 ;
        RECT 32.605 10.565 36.305 10.600 ;
        RECT 44.630 10.090 44.930 17.710 ;
        RECT 46.405 16.900 48.255 17.550 ;
        RECT 53.505 16.900 55.355 17.550 ;
        RECT 46.405 16.200 55.355 16.900 ;
        RECT 46.405 15.995 48.255 16.200 ;
        RECT 50.130 11.200 51.630 16.200 ;
        RECT 53.505 15.995 55.355 16.200 ;
        RECT 45.205 10.190 47.055 10.900 ;
        RECT 54.705 10.190 56.555 10.900 ;
        RECT 44.590 9.710 44.970 10.090 ;
        RECT 45.205 9.810 48.970 10.190 ;
        RECT 52.790 9.810 56.555 10.190 ;
        RECT 56.830 10.090 57.130 17.710 ;
        RECT 65.455 17.400 78.105 18.600 ;
        RECT 65.455 17.215 69.155 17.400 ;
        RECT 74.405 17.215 78.105 17.400 ;
        RECT 83.355 17.215 87.055 18.770 ;
        RECT 92.305 17.215 96.005 18.770 ;
        RECT 65.480 13.700 67.280 17.215 ;
        RECT 85.230 15.150 87.030 17.215 ;
        RECT 94.180 15.150 95.980 17.215 ;
        RECT 67.780 14.150 95.980 15.150 ;
        RECT 64.280 12.700 69.130 13.700 ;
        RECT 65.455 11.900 69.155 12.120 ;
        RECT 74.405 11.900 78.105 12.120 ;
        RECT 65.455 10.600 78.105 11.900 ;
        RECT 65.455 10.565 69.155 10.600 ;
        RECT 74.405 10.565 78.105 10.600 ;
        RECT 34.265 9.650 34.645 9.690 ;
        RECT 34.265 9.350 44.030 9.650 ;
        RECT 34.265 9.310 34.645 9.350 ;
        RECT 43.730 9.050 44.030 9.350 ;
        RECT 45.205 9.345 47.055 9.810 ;
        RECT 54.705 9.345 56.555 9.810 ;
        RECT 56.790 9.710 57.170 10.090 ;
        RECT 58.990 9.650 59.370 9.690 ;
        RECT 76.065 9.650 76.445 9.690 ;
        RECT 57.730 9.350 76.445 9.650 ;
        RECT 52.790 9.050 53.170 9.090 ;
        RECT 57.730 9.050 58.030 9.350 ;
        RECT 58.990 9.310 59.370 9.350 ;
        RECT 76.065 9.310 76.445 9.350 ;
        RECT 43.730 8.750 58.030 9.050 ;
        RECT 52.790 8.710 53.170 8.750 ;
        RECT 25.315 7.850 25.695 7.890 ;
        RECT 42.390 7.850 42.770 7.890 ;
        RECT 48.590 7.850 48.970 7.890 ;
        RECT 67.115 7.850 67.495 7.890 ;
        RECT 25.315 7.550 67.495 7.850 ;
        RECT 25.315 7.510 25.695 7.550 ;
        RECT 42.390 7.510 42.770 7.550 ;
        RECT 48.590 7.510 48.970 7.550 ;
        RECT 67.115 7.510 67.495 7.550 ;
        RECT 33.040 6.860 33.900 7.240 ;
        RECT 41.300 6.400 42.160 7.290 ;
        RECT 12.160 6.000 42.160 6.400 ;
        RECT 59.600 6.400 60.460 7.290 ;
        RECT 67.860 6.860 68.720 7.240 ;
        RECT 59.600 6.000 89.600 6.400 ;
      LAYER Metal3 ;
        RECT 33.520 6.860 33.900 14.840 ;
        RECT 67.860 6.860 68.240 14.840 ;
  END
END requal_div2_2
END LIBRARY

