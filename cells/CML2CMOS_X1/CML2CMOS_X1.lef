# CML2CMOS_X1: LEF abstract written by exitswing.lef from the cell's GDS. Do not edit; regenerate.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CML2CMOS_X1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN CML2CMOS_X1 0 0 ;
  SIZE 89.280 BY 7.560 ;
  SYMMETRY X Y ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 4.500 1.060 6.445 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.340 4.500 1.540 6.865 ;
    END
  END INN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 87.260 2.570 87.460 3.370 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.040 89.280 7.560 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 4.600 89.280 6.740 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 89.280 0.520 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 0.820 89.280 2.960 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.210 0.520 3.370 1.710 ;
      RECT 4.490 0.520 4.650 0.740 ;
      RECT 21.520 0.520 21.680 0.740 ;
      RECT 22.800 0.520 22.960 0.740 ;
      RECT 24.080 0.520 24.240 0.740 ;
      RECT 25.360 0.520 25.520 0.740 ;
      RECT 26.640 0.520 26.800 0.740 ;
      RECT 27.920 0.520 28.080 0.740 ;
      RECT 38.190 0.520 38.350 0.740 ;
      RECT 39.470 0.520 39.630 0.740 ;
      RECT 40.750 0.520 40.910 0.740 ;
      RECT 42.030 0.520 42.190 0.740 ;
      RECT 43.310 0.520 43.470 0.740 ;
      RECT 44.590 0.520 44.750 0.740 ;
      RECT 45.870 0.520 46.030 0.740 ;
      RECT 60.190 0.520 60.350 1.710 ;
      RECT 61.470 0.520 61.630 1.710 ;
      RECT 62.750 0.520 62.910 1.710 ;
      RECT 64.030 0.520 64.190 1.710 ;
      RECT 65.310 0.520 65.470 1.710 ;
      RECT 66.590 0.520 66.750 1.710 ;
      RECT 67.870 0.520 68.030 1.710 ;
      RECT 69.150 0.520 69.310 1.710 ;
      RECT 70.430 0.520 70.590 1.710 ;
      RECT 71.710 0.520 71.870 1.710 ;
      RECT 72.990 0.520 73.150 1.710 ;
      RECT 74.270 0.520 74.430 1.710 ;
      RECT 75.550 0.520 75.710 1.710 ;
      RECT 86.490 0.520 86.650 1.710 ;
      RECT 87.510 0.520 87.670 1.710 ;
      RECT 3.530 0.740 49.000 5.620 ;
      RECT 60.805 0.770 61.015 1.710 ;
      RECT 62.085 0.770 62.295 1.710 ;
      RECT 63.365 0.770 63.575 1.710 ;
      RECT 64.645 0.770 64.855 1.710 ;
      RECT 65.925 0.770 66.135 1.710 ;
      RECT 67.205 0.770 67.415 1.710 ;
      RECT 68.485 0.770 68.695 1.710 ;
      RECT 69.765 0.770 69.975 1.710 ;
      RECT 71.045 0.770 71.255 1.710 ;
      RECT 72.325 0.770 72.535 1.710 ;
      RECT 73.605 0.770 73.815 1.710 ;
      RECT 74.885 0.770 75.095 1.710 ;
      RECT 87.000 0.770 87.160 2.570 ;
      RECT 2.440 1.920 2.740 2.220 ;
      RECT 49.780 1.920 50.080 2.220 ;
      RECT 86.420 1.940 86.720 2.870 ;
      RECT 86.930 2.570 87.230 2.870 ;
      RECT 60.165 2.610 60.375 2.900 ;
      RECT 60.700 2.610 60.860 3.140 ;
      RECT 61.185 2.610 61.395 2.900 ;
      RECT 61.720 2.610 61.880 3.140 ;
      RECT 62.205 2.610 62.415 2.900 ;
      RECT 62.740 2.610 62.900 3.140 ;
      RECT 63.225 2.610 63.435 2.900 ;
      RECT 63.760 2.610 63.920 3.140 ;
      RECT 64.245 2.610 64.455 2.900 ;
      RECT 71.445 2.610 71.655 2.900 ;
      RECT 71.980 2.610 72.140 3.140 ;
      RECT 72.465 2.610 72.675 2.900 ;
      RECT 73.000 2.610 73.160 3.140 ;
      RECT 73.485 2.610 73.695 2.900 ;
      RECT 74.020 2.610 74.180 3.140 ;
      RECT 74.505 2.610 74.715 2.900 ;
      RECT 75.040 2.610 75.200 3.140 ;
      RECT 75.525 2.610 75.735 2.900 ;
      RECT 87.000 2.870 87.160 6.350 ;
      RECT 60.190 2.900 60.350 3.550 ;
      RECT 61.210 2.900 61.370 3.550 ;
      RECT 62.230 2.900 62.390 3.550 ;
      RECT 63.250 2.900 63.410 3.550 ;
      RECT 64.270 2.900 64.430 3.550 ;
      RECT 71.470 2.900 71.630 3.550 ;
      RECT 72.490 2.900 72.650 3.550 ;
      RECT 73.510 2.900 73.670 3.550 ;
      RECT 74.530 2.900 74.690 3.550 ;
      RECT 75.550 2.900 75.710 3.550 ;
      RECT 60.675 3.140 60.885 3.550 ;
      RECT 61.695 3.140 61.905 3.550 ;
      RECT 62.715 3.140 62.925 3.550 ;
      RECT 63.735 3.140 63.945 3.550 ;
      RECT 71.955 3.140 72.165 3.550 ;
      RECT 72.975 3.140 73.185 3.550 ;
      RECT 73.995 3.140 74.205 3.550 ;
      RECT 75.015 3.140 75.225 3.550 ;
      RECT 60.635 3.780 63.985 4.040 ;
      RECT 71.915 3.780 75.265 4.040 ;
      RECT 60.650 4.040 60.910 6.195 ;
      RECT 71.930 4.040 72.190 6.615 ;
      RECT 50.940 4.900 51.240 5.200 ;
      RECT 84.060 4.900 84.360 5.200 ;
      RECT 51.460 5.410 51.620 6.730 ;
      RECT 51.945 5.410 52.155 6.350 ;
      RECT 52.480 5.410 52.640 6.730 ;
      RECT 52.965 5.410 53.175 6.350 ;
      RECT 53.500 5.410 53.660 6.730 ;
      RECT 53.985 5.410 54.195 6.350 ;
      RECT 54.520 5.410 54.680 6.730 ;
      RECT 55.005 5.410 55.215 6.350 ;
      RECT 55.540 5.410 55.700 6.730 ;
      RECT 56.025 5.410 56.235 6.350 ;
      RECT 56.560 5.410 56.720 6.730 ;
      RECT 57.045 5.410 57.255 6.350 ;
      RECT 57.580 5.410 57.740 6.730 ;
      RECT 77.560 5.410 77.720 6.730 ;
      RECT 78.045 5.410 78.255 6.350 ;
      RECT 78.580 5.410 78.740 6.730 ;
      RECT 79.065 5.410 79.275 6.350 ;
      RECT 79.600 5.410 79.760 6.730 ;
      RECT 80.085 5.410 80.295 6.350 ;
      RECT 80.620 5.410 80.780 6.730 ;
      RECT 81.105 5.410 81.315 6.350 ;
      RECT 81.640 5.410 81.800 6.730 ;
      RECT 82.125 5.410 82.335 6.350 ;
      RECT 82.660 5.410 82.820 6.730 ;
      RECT 83.145 5.410 83.355 6.350 ;
      RECT 83.680 5.410 83.840 6.730 ;
      RECT 86.490 5.410 86.650 6.730 ;
      RECT 87.510 5.410 87.670 6.730 ;
      RECT 3.390 5.620 49.000 6.820 ;
      RECT 60.635 6.195 60.925 6.405 ;
      RECT 71.915 6.615 72.205 6.825 ;
      RECT 51.320 6.730 57.880 7.040 ;
      RECT 77.420 6.730 88.010 7.040 ;
      RECT 3.390 6.820 3.550 7.040 ;
      RECT 26.075 6.820 26.365 6.825 ;
      RECT 43.355 6.820 43.645 6.825 ;
      RECT 16.080 6.995 17.020 7.040 ;
      RECT 32.580 6.995 33.520 7.040 ;
      RECT 35.460 6.995 36.400 7.040 ;
      RECT 47.820 6.995 48.760 7.040 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 89.280 0.520 ;
      RECT 3.530 0.520 49.000 7.105 ;
      RECT 2.440 0.760 3.530 5.900 ;
      RECT 60.120 0.760 75.780 2.900 ;
      RECT 49.780 1.920 50.080 3.930 ;
      RECT 50.940 1.955 51.240 2.245 ;
      RECT 84.060 1.955 84.360 2.245 ;
      RECT 50.990 2.245 51.190 4.900 ;
      RECT 84.110 2.245 84.310 3.140 ;
      RECT 86.420 2.570 86.720 2.870 ;
      RECT 86.930 2.570 87.260 2.870 ;
      RECT 51.945 2.795 52.235 3.840 ;
      RECT 86.425 2.870 86.715 3.085 ;
      RECT 52.235 3.140 65.380 3.840 ;
      RECT 65.660 3.140 84.360 3.840 ;
      RECT 51.945 3.840 57.255 6.380 ;
      RECT 78.045 3.840 84.360 6.380 ;
      RECT 50.940 4.900 51.240 5.200 ;
      RECT 60.420 6.200 61.140 6.400 ;
      RECT 71.700 6.620 72.420 6.820 ;
      RECT 0.000 7.105 89.280 7.560 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 89.280 0.520 ;
      RECT 17.990 1.925 18.190 3.680 ;
      RECT 37.370 1.925 37.570 3.680 ;
      RECT 50.945 2.000 84.355 2.200 ;
      RECT 51.945 2.840 86.715 3.040 ;
      RECT 2.295 3.680 50.075 3.880 ;
      RECT 0.815 6.200 19.445 6.400 ;
      RECT 24.335 6.200 38.825 6.400 ;
      RECT 41.615 6.200 60.925 6.400 ;
      RECT 1.295 6.620 26.365 6.820 ;
      RECT 32.905 6.620 43.645 6.820 ;
      RECT 48.145 6.620 72.205 6.820 ;
      RECT 0.000 7.060 89.280 7.560 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 89.280 0.520 ;
      RECT 0.000 7.040 89.280 7.560 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 89.280 1.760 ;
      RECT 0.000 5.800 89.280 7.560 ;
  END
END CML2CMOS_X1

END LIBRARY
