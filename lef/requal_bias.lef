VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO requal_bias
  CLASS CORE ;
  FOREIGN requal_bias ;
  ORIGIN 0.000 0.000 ;
  SIZE 55.680 BY 25.200 ;
  SYMMETRY X Y ;
  SITE requal_site ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 24.000 55.680 25.200 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 55.680 1.200 ;
    END
  END VEE
  PIN VBN
    DIRECTION OUTPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 52.000000 ;
    ANTENNADIFFAREA 2.210000 ;
    PORT
      LAYER Metal1 ;
        RECT 33.950 20.600 34.110 23.000 ;
        RECT 33.840 20.110 34.220 20.600 ;
        RECT 38.810 7.460 39.190 7.470 ;
        RECT 38.810 7.100 54.110 7.460 ;
        RECT 38.810 7.090 39.190 7.100 ;
        RECT 53.410 5.700 54.110 7.100 ;
        RECT 53.950 1.800 54.110 5.700 ;
      LAYER Metal2 ;
        RECT 33.840 16.190 34.220 20.490 ;
        RECT 33.840 16.000 39.000 16.190 ;
        RECT 34.030 15.810 39.190 16.000 ;
        RECT 38.810 2.810 39.190 15.810 ;
      LAYER Metal3 ;
        RECT 0.000 2.700 55.680 3.300 ;
    END
  END VBN
  OBS
      LAYER Metal1 ;
        RECT 4.450 22.690 9.260 22.950 ;
        RECT 2.070 17.030 2.230 22.500 ;
        RECT 4.450 18.500 4.610 22.690 ;
        RECT 5.570 18.500 5.730 22.690 ;
        RECT 7.950 19.240 8.110 22.500 ;
        RECT 9.000 22.300 9.260 22.690 ;
        RECT 17.950 22.800 18.110 23.000 ;
        RECT 8.600 20.500 9.300 22.300 ;
        RECT 17.950 22.110 18.590 22.800 ;
        RECT 24.650 22.600 24.810 23.000 ;
        RECT 24.540 21.810 24.920 22.600 ;
        RECT 27.570 20.600 27.730 23.000 ;
        RECT 30.070 20.600 30.230 23.000 ;
        RECT 7.840 18.860 8.220 19.240 ;
        RECT 7.950 18.500 8.110 18.860 ;
        RECT 9.000 18.580 9.260 20.500 ;
        RECT 27.460 20.110 27.840 20.600 ;
        RECT 29.960 20.110 30.340 20.600 ;
        RECT 34.740 19.260 35.120 20.280 ;
        RECT 9.810 19.180 10.190 19.240 ;
        RECT 25.810 19.180 26.190 19.240 ;
        RECT 9.810 18.920 26.190 19.180 ;
        RECT 9.810 18.860 10.190 18.920 ;
        RECT 25.810 18.860 26.190 18.920 ;
        RECT 12.650 18.580 13.030 18.640 ;
        RECT 24.540 18.580 24.920 18.640 ;
        RECT 9.000 18.320 24.920 18.580 ;
        RECT 12.650 18.260 13.030 18.320 ;
        RECT 24.540 18.260 24.920 18.320 ;
        RECT 6.840 18.250 7.690 18.260 ;
        RECT 3.150 17.640 3.530 18.250 ;
        RECT 6.660 18.080 7.690 18.250 ;
        RECT 29.960 18.080 30.340 18.140 ;
        RECT 6.660 17.890 30.340 18.080 ;
        RECT 6.840 17.880 30.340 17.890 ;
        RECT 7.310 17.820 30.340 17.880 ;
        RECT 29.960 17.760 30.340 17.820 ;
        RECT 3.150 17.580 3.590 17.640 ;
        RECT 27.460 17.580 27.840 17.640 ;
        RECT 3.150 17.320 27.840 17.580 ;
        RECT 3.150 17.260 3.590 17.320 ;
        RECT 27.460 17.260 27.840 17.320 ;
        RECT 34.740 17.030 35.120 17.090 ;
        RECT 2.070 16.770 35.120 17.030 ;
        RECT 12.650 15.610 13.030 15.990 ;
        RECT 12.660 14.950 13.020 15.610 ;
        RECT 12.070 13.640 12.230 14.700 ;
        RECT 13.450 14.610 13.610 14.700 ;
        RECT 18.210 14.610 18.590 14.620 ;
        RECT 13.450 14.250 18.590 14.610 ;
        RECT 13.450 13.700 13.610 14.250 ;
        RECT 18.210 14.240 18.590 14.250 ;
        RECT 19.950 13.700 20.110 16.770 ;
        RECT 25.810 16.310 26.190 16.320 ;
        RECT 25.160 15.950 31.720 16.310 ;
        RECT 25.810 15.940 26.190 15.950 ;
        RECT 27.450 13.700 27.610 15.950 ;
        RECT 33.650 13.700 33.810 16.770 ;
        RECT 34.740 16.710 35.120 16.770 ;
        RECT 12.070 13.260 13.190 13.640 ;
        RECT 4.070 12.170 29.870 12.630 ;
        RECT 35.630 12.590 35.930 12.630 ;
        RECT 35.590 12.210 35.970 12.590 ;
        RECT 35.630 12.170 35.930 12.210 ;
        RECT 4.070 11.230 4.330 12.170 ;
        RECT 4.070 10.770 4.370 11.230 ;
        RECT 4.070 9.790 4.370 9.830 ;
        RECT 3.210 9.410 4.370 9.790 ;
        RECT 4.070 9.370 4.370 9.410 ;
        RECT 3.210 6.080 3.590 6.690 ;
        RECT 12.810 6.290 13.190 6.690 ;
        RECT 35.590 6.290 35.970 6.690 ;
        RECT 3.210 5.840 5.925 6.080 ;
        RECT 11.125 5.850 14.825 6.290 ;
        RECT 20.075 5.850 35.970 6.290 ;
        RECT 3.210 3.810 3.590 5.840 ;
        RECT 35.590 3.810 35.970 5.850 ;
        RECT 3.210 3.570 14.875 3.810 ;
        RECT 20.025 3.570 35.970 3.810 ;
        RECT 12.570 22.700 12.730 24.000 ;
        RECT 19.270 22.500 19.430 24.000 ;
        RECT 28.950 20.500 29.110 24.000 ;
        RECT 31.450 20.500 31.610 24.000 ;
        RECT 32.570 20.500 32.730 24.000 ;
        RECT 15.150 21.260 15.530 22.280 ;
        RECT 15.570 13.290 15.730 14.000 ;
        RECT 15.150 13.250 15.730 13.290 ;
        RECT 23.070 13.250 23.230 15.700 ;
        RECT 29.270 13.250 29.430 15.700 ;
        RECT 39.910 13.250 40.290 13.290 ;
        RECT 15.100 12.950 40.300 13.250 ;
        RECT 15.150 12.910 15.730 12.950 ;
        RECT 39.910 12.910 40.290 12.950 ;
        RECT 39.630 11.190 39.930 11.230 ;
        RECT 39.630 10.810 40.290 11.190 ;
        RECT 39.630 10.770 39.930 10.810 ;
        RECT 39.630 9.790 39.930 9.830 ;
        RECT 39.630 9.410 40.290 9.790 ;
        RECT 39.630 9.370 39.930 9.410 ;
        RECT 4.650 4.045 5.350 5.600 ;
        RECT 11.700 4.045 12.400 5.600 ;
        RECT 13.550 4.045 14.250 5.600 ;
        RECT 20.650 4.045 21.350 5.600 ;
        RECT 22.500 4.045 23.200 5.600 ;
        RECT 24.350 4.045 25.050 5.600 ;
        RECT 26.200 4.045 26.900 5.600 ;
        RECT 28.050 4.045 28.750 5.600 ;
        RECT 29.900 4.045 30.600 5.600 ;
        RECT 31.750 4.045 32.450 5.600 ;
        RECT 33.600 4.045 34.300 5.600 ;
        RECT 4.300 1.200 5.700 1.840 ;
        RECT 11.300 1.200 14.550 1.840 ;
        RECT 20.300 1.200 34.650 1.840 ;
        RECT 39.910 1.200 40.290 1.840 ;
        RECT 40.570 1.200 40.730 6.800 ;
        RECT 45.950 1.200 46.110 6.800 ;
        RECT 51.330 1.200 51.490 6.800 ;
        RECT 53.070 1.200 53.230 5.800 ;
      LAYER Metal2 ;
        RECT 7.840 18.860 10.190 19.240 ;
        RECT 3.210 6.310 3.590 17.640 ;
        RECT 7.310 12.210 7.690 18.260 ;
        RECT 12.650 15.610 13.030 18.640 ;
        RECT 18.210 14.240 18.590 22.490 ;
        RECT 24.540 18.260 24.920 22.190 ;
        RECT 25.810 15.940 26.190 19.240 ;
        RECT 27.460 17.260 27.840 20.490 ;
        RECT 29.960 17.760 30.340 20.490 ;
        RECT 34.740 16.710 35.120 19.640 ;
        RECT 12.810 6.310 13.190 13.640 ;
        RECT 35.590 6.310 35.970 12.590 ;
        RECT 15.150 12.910 15.530 21.640 ;
        RECT 4.075 4.045 5.925 5.600 ;
        RECT 11.125 4.045 14.825 5.600 ;
        RECT 20.075 4.045 34.875 5.600 ;
        RECT 4.300 1.460 5.700 4.045 ;
        RECT 11.300 1.460 14.550 4.045 ;
        RECT 20.300 1.460 34.650 4.045 ;
        RECT 39.910 1.460 40.290 13.290 ;
  END
END requal_bias
END LIBRARY

