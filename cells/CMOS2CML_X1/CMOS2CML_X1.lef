# CMOS2CML_X1: LEF abstract written by exitswing.lef from the cell's GDS. Do not edit; regenerate.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CMOS2CML_X1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN CMOS2CML_X1 0 0 ;
  SIZE 73.440 BY 7.560 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 2.570 1.060 3.690 ;
    END
  END A
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.680 73.440 3.880 ;
    END
  END VBN
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 47.900 4.170 48.100 5.840 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 47.420 4.170 47.620 5.840 ;
    END
  END OUTN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.040 73.440 7.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 73.440 0.520 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.880 0.520 1.040 1.710 ;
      RECT 1.900 0.520 2.060 1.710 ;
      RECT 3.160 0.520 3.320 1.710 ;
      RECT 4.180 0.520 4.340 1.710 ;
      RECT 5.950 0.520 6.110 1.710 ;
      RECT 6.970 0.520 7.130 1.710 ;
      RECT 7.990 0.520 8.150 1.710 ;
      RECT 9.010 0.520 9.170 1.710 ;
      RECT 10.030 0.520 10.190 1.710 ;
      RECT 11.290 0.520 11.450 1.710 ;
      RECT 13.060 0.520 13.220 1.710 ;
      RECT 14.830 0.520 14.990 1.710 ;
      RECT 15.850 0.520 16.010 1.710 ;
      RECT 17.110 0.520 17.270 1.710 ;
      RECT 18.130 0.520 18.290 1.710 ;
      RECT 19.150 0.520 19.310 1.710 ;
      RECT 20.170 0.520 20.330 1.710 ;
      RECT 21.190 0.520 21.350 1.710 ;
      RECT 34.140 0.520 34.300 2.720 ;
      RECT 35.500 0.520 35.660 2.720 ;
      RECT 36.860 0.520 37.020 2.720 ;
      RECT 38.220 0.520 38.380 2.720 ;
      RECT 39.580 0.520 39.740 2.720 ;
      RECT 40.940 0.520 41.100 2.720 ;
      RECT 42.300 0.520 42.460 2.720 ;
      RECT 43.660 0.520 43.820 2.720 ;
      RECT 45.020 0.520 45.180 2.720 ;
      RECT 46.380 0.520 46.540 2.720 ;
      RECT 47.740 0.520 47.900 2.720 ;
      RECT 49.100 0.520 49.260 2.720 ;
      RECT 50.460 0.520 50.620 2.720 ;
      RECT 51.820 0.520 51.980 2.720 ;
      RECT 53.180 0.520 53.340 2.720 ;
      RECT 54.540 0.520 54.700 2.720 ;
      RECT 55.900 0.520 56.060 2.720 ;
      RECT 57.260 0.520 57.420 2.720 ;
      RECT 58.620 0.520 58.780 2.720 ;
      RECT 59.980 0.520 60.140 2.720 ;
      RECT 61.340 0.520 61.500 2.720 ;
      RECT 34.820 0.760 34.980 3.000 ;
      RECT 36.180 0.760 36.340 3.000 ;
      RECT 37.540 0.760 37.700 3.000 ;
      RECT 38.900 0.760 39.060 3.000 ;
      RECT 40.260 0.760 40.420 3.000 ;
      RECT 41.620 0.760 41.780 3.000 ;
      RECT 42.980 0.760 43.140 3.000 ;
      RECT 44.340 0.760 44.500 3.000 ;
      RECT 45.700 0.760 45.860 3.000 ;
      RECT 47.060 0.760 47.220 3.000 ;
      RECT 48.420 0.760 48.580 3.000 ;
      RECT 49.780 0.760 49.940 3.000 ;
      RECT 51.140 0.760 51.300 3.000 ;
      RECT 52.500 0.760 52.660 3.000 ;
      RECT 53.860 0.760 54.020 3.000 ;
      RECT 55.220 0.760 55.380 3.000 ;
      RECT 56.580 0.760 56.740 3.000 ;
      RECT 57.940 0.760 58.100 3.000 ;
      RECT 59.300 0.760 59.460 3.000 ;
      RECT 60.660 0.760 60.820 3.000 ;
      RECT 1.390 0.770 1.550 2.570 ;
      RECT 3.670 0.770 3.830 2.570 ;
      RECT 4.690 0.770 4.850 2.570 ;
      RECT 6.460 0.770 6.620 2.570 ;
      RECT 7.480 0.770 7.640 2.570 ;
      RECT 8.500 0.770 8.660 2.570 ;
      RECT 9.520 0.770 9.680 2.570 ;
      RECT 11.800 0.770 11.960 2.570 ;
      RECT 13.570 0.770 13.730 2.570 ;
      RECT 15.340 0.770 15.500 2.570 ;
      RECT 17.620 0.770 17.780 2.570 ;
      RECT 18.640 0.770 18.800 2.570 ;
      RECT 19.660 0.770 19.820 2.570 ;
      RECT 20.680 0.770 20.840 2.570 ;
      RECT 23.180 1.020 23.340 7.040 ;
      RECT 24.530 1.020 24.690 4.170 ;
      RECT 70.950 1.020 71.110 4.170 ;
      RECT 72.300 1.020 72.460 7.040 ;
      RECT 0.810 1.940 1.110 2.870 ;
      RECT 3.090 1.940 3.390 2.870 ;
      RECT 5.880 1.940 6.180 2.870 ;
      RECT 11.220 1.940 11.520 2.870 ;
      RECT 12.990 1.940 13.290 2.870 ;
      RECT 14.760 1.940 15.060 2.870 ;
      RECT 17.040 1.940 17.340 2.870 ;
      RECT 1.320 2.570 1.620 2.870 ;
      RECT 3.600 2.570 3.900 2.870 ;
      RECT 4.620 2.570 4.920 2.870 ;
      RECT 6.390 2.570 6.690 2.870 ;
      RECT 7.410 2.570 7.710 2.870 ;
      RECT 8.430 2.570 8.730 2.870 ;
      RECT 9.450 2.570 9.750 2.870 ;
      RECT 11.730 2.570 12.030 2.870 ;
      RECT 13.500 2.570 13.800 2.870 ;
      RECT 15.270 2.570 15.570 2.870 ;
      RECT 17.550 2.570 17.850 2.870 ;
      RECT 18.570 2.570 18.870 2.870 ;
      RECT 19.590 2.570 19.890 2.870 ;
      RECT 20.610 2.570 20.910 2.870 ;
      RECT 1.390 2.870 1.550 6.510 ;
      RECT 3.670 2.870 3.830 6.510 ;
      RECT 4.690 2.870 4.850 6.510 ;
      RECT 6.460 2.870 6.620 6.510 ;
      RECT 7.480 2.870 7.640 6.510 ;
      RECT 8.500 2.870 8.660 6.510 ;
      RECT 9.520 2.870 9.680 6.510 ;
      RECT 11.800 2.870 11.960 6.510 ;
      RECT 13.570 2.870 13.730 6.510 ;
      RECT 15.340 2.870 15.500 6.510 ;
      RECT 17.620 2.870 17.780 6.510 ;
      RECT 18.640 2.870 18.800 6.510 ;
      RECT 19.660 2.870 19.820 6.510 ;
      RECT 20.680 2.870 20.840 6.510 ;
      RECT 25.640 2.920 25.940 3.220 ;
      RECT 26.340 3.000 69.300 3.700 ;
      RECT 26.410 3.700 26.570 5.880 ;
      RECT 27.430 3.700 27.590 5.880 ;
      RECT 28.450 3.700 28.610 5.880 ;
      RECT 29.470 3.700 29.630 5.880 ;
      RECT 30.490 3.700 30.650 5.880 ;
      RECT 31.510 3.700 31.670 5.880 ;
      RECT 32.530 3.700 32.690 5.880 ;
      RECT 33.550 3.700 33.710 5.880 ;
      RECT 34.570 3.700 34.730 5.880 ;
      RECT 35.590 3.700 35.750 5.880 ;
      RECT 36.610 3.700 36.770 5.880 ;
      RECT 37.630 3.700 37.790 5.880 ;
      RECT 38.650 3.700 38.810 5.880 ;
      RECT 39.670 3.700 39.830 5.880 ;
      RECT 40.690 3.700 40.850 5.880 ;
      RECT 41.710 3.700 41.870 5.880 ;
      RECT 42.730 3.700 42.890 5.880 ;
      RECT 43.750 3.700 43.910 5.880 ;
      RECT 44.770 3.700 44.930 5.880 ;
      RECT 45.790 3.700 45.950 5.880 ;
      RECT 46.810 3.700 46.970 5.880 ;
      RECT 48.670 3.700 48.830 5.880 ;
      RECT 49.690 3.700 49.850 5.880 ;
      RECT 50.710 3.700 50.870 5.880 ;
      RECT 51.730 3.700 51.890 5.880 ;
      RECT 52.750 3.700 52.910 5.880 ;
      RECT 53.770 3.700 53.930 5.880 ;
      RECT 54.790 3.700 54.950 5.880 ;
      RECT 55.810 3.700 55.970 5.880 ;
      RECT 56.830 3.700 56.990 5.880 ;
      RECT 57.850 3.700 58.010 5.880 ;
      RECT 58.870 3.700 59.030 5.880 ;
      RECT 59.890 3.700 60.050 5.880 ;
      RECT 60.910 3.700 61.070 5.880 ;
      RECT 61.930 3.700 62.090 5.880 ;
      RECT 62.950 3.700 63.110 5.880 ;
      RECT 63.970 3.700 64.130 5.880 ;
      RECT 64.990 3.700 65.150 5.880 ;
      RECT 66.010 3.700 66.170 5.880 ;
      RECT 67.030 3.700 67.190 5.880 ;
      RECT 68.050 3.700 68.210 5.880 ;
      RECT 69.070 3.700 69.230 5.880 ;
      RECT 0.880 3.870 1.040 7.040 ;
      RECT 1.900 3.870 2.060 7.040 ;
      RECT 3.160 3.870 3.320 7.040 ;
      RECT 4.180 3.870 4.340 7.040 ;
      RECT 5.950 3.870 6.110 7.040 ;
      RECT 6.970 3.870 7.130 7.040 ;
      RECT 7.990 3.870 8.150 7.040 ;
      RECT 9.010 3.870 9.170 7.040 ;
      RECT 10.030 3.870 10.190 7.040 ;
      RECT 11.290 3.870 11.450 7.040 ;
      RECT 13.060 3.870 13.220 7.040 ;
      RECT 14.830 3.870 14.990 7.040 ;
      RECT 15.850 3.870 16.010 7.040 ;
      RECT 17.110 3.870 17.270 7.040 ;
      RECT 18.130 3.870 18.290 7.040 ;
      RECT 19.150 3.870 19.310 7.040 ;
      RECT 20.170 3.870 20.330 7.040 ;
      RECT 21.190 3.870 21.350 7.040 ;
      RECT 26.920 3.920 27.080 5.880 ;
      RECT 27.940 3.920 28.100 5.880 ;
      RECT 28.960 3.920 29.120 5.880 ;
      RECT 29.980 3.920 30.140 5.880 ;
      RECT 31.000 3.920 31.160 5.880 ;
      RECT 32.020 3.920 32.180 5.880 ;
      RECT 33.040 3.920 33.200 5.880 ;
      RECT 34.060 3.920 34.220 5.880 ;
      RECT 35.080 3.920 35.240 5.880 ;
      RECT 36.100 3.920 36.260 5.880 ;
      RECT 37.120 3.920 37.280 5.880 ;
      RECT 38.140 3.920 38.300 5.880 ;
      RECT 39.160 3.920 39.320 5.880 ;
      RECT 40.180 3.920 40.340 5.880 ;
      RECT 41.200 3.920 41.360 5.880 ;
      RECT 42.220 3.920 42.380 5.880 ;
      RECT 43.240 3.920 43.400 5.880 ;
      RECT 44.260 3.920 44.420 5.880 ;
      RECT 45.280 3.920 45.440 5.880 ;
      RECT 46.300 3.920 46.460 5.880 ;
      RECT 49.180 3.920 49.340 5.880 ;
      RECT 50.200 3.920 50.360 5.880 ;
      RECT 51.220 3.920 51.380 5.880 ;
      RECT 52.240 3.920 52.400 5.880 ;
      RECT 53.260 3.920 53.420 5.880 ;
      RECT 54.280 3.920 54.440 5.880 ;
      RECT 55.300 3.920 55.460 5.880 ;
      RECT 56.320 3.920 56.480 5.880 ;
      RECT 57.340 3.920 57.500 5.880 ;
      RECT 58.360 3.920 58.520 5.880 ;
      RECT 59.380 3.920 59.540 5.880 ;
      RECT 60.400 3.920 60.560 5.880 ;
      RECT 61.420 3.920 61.580 5.880 ;
      RECT 62.440 3.920 62.600 5.880 ;
      RECT 63.460 3.920 63.620 5.880 ;
      RECT 64.480 3.920 64.640 5.880 ;
      RECT 65.500 3.920 65.660 5.880 ;
      RECT 66.520 3.920 66.680 5.880 ;
      RECT 67.540 3.920 67.700 5.880 ;
      RECT 68.560 3.920 68.720 5.880 ;
      RECT 24.505 4.170 24.715 5.840 ;
      RECT 26.895 4.170 26.920 5.840 ;
      RECT 27.080 4.170 27.105 5.840 ;
      RECT 27.915 4.170 27.940 5.840 ;
      RECT 28.100 4.170 28.125 5.840 ;
      RECT 28.935 4.170 28.960 5.840 ;
      RECT 29.120 4.170 29.145 5.840 ;
      RECT 29.955 4.170 29.980 5.840 ;
      RECT 30.140 4.170 30.165 5.840 ;
      RECT 30.975 4.170 31.000 5.840 ;
      RECT 31.160 4.170 31.185 5.840 ;
      RECT 31.995 4.170 32.020 5.840 ;
      RECT 32.180 4.170 32.205 5.840 ;
      RECT 33.015 4.170 33.040 5.840 ;
      RECT 33.200 4.170 33.225 5.840 ;
      RECT 34.035 4.170 34.060 5.840 ;
      RECT 34.220 4.170 34.245 5.840 ;
      RECT 35.055 4.170 35.080 5.840 ;
      RECT 35.240 4.170 35.265 5.840 ;
      RECT 36.075 4.170 36.100 5.840 ;
      RECT 36.260 4.170 36.285 5.840 ;
      RECT 37.095 4.170 37.120 5.840 ;
      RECT 37.280 4.170 37.305 5.840 ;
      RECT 38.115 4.170 38.140 5.840 ;
      RECT 38.300 4.170 38.325 5.840 ;
      RECT 39.135 4.170 39.160 5.840 ;
      RECT 39.320 4.170 39.345 5.840 ;
      RECT 40.155 4.170 40.180 5.840 ;
      RECT 40.340 4.170 40.365 5.840 ;
      RECT 41.175 4.170 41.200 5.840 ;
      RECT 41.360 4.170 41.385 5.840 ;
      RECT 42.195 4.170 42.220 5.840 ;
      RECT 42.380 4.170 42.405 5.840 ;
      RECT 43.215 4.170 43.240 5.840 ;
      RECT 43.400 4.170 43.425 5.840 ;
      RECT 44.235 4.170 44.260 5.840 ;
      RECT 44.420 4.170 44.445 5.840 ;
      RECT 45.255 4.170 45.280 5.840 ;
      RECT 45.440 4.170 45.465 5.840 ;
      RECT 46.275 4.170 46.300 5.840 ;
      RECT 46.460 4.170 46.485 5.840 ;
      RECT 49.155 4.170 49.180 5.840 ;
      RECT 49.340 4.170 49.365 5.840 ;
      RECT 50.175 4.170 50.200 5.840 ;
      RECT 50.360 4.170 50.385 5.840 ;
      RECT 51.195 4.170 51.220 5.840 ;
      RECT 51.380 4.170 51.405 5.840 ;
      RECT 52.215 4.170 52.240 5.840 ;
      RECT 52.400 4.170 52.425 5.840 ;
      RECT 53.235 4.170 53.260 5.840 ;
      RECT 53.420 4.170 53.445 5.840 ;
      RECT 54.255 4.170 54.280 5.840 ;
      RECT 54.440 4.170 54.465 5.840 ;
      RECT 55.275 4.170 55.300 5.840 ;
      RECT 55.460 4.170 55.485 5.840 ;
      RECT 56.295 4.170 56.320 5.840 ;
      RECT 56.480 4.170 56.505 5.840 ;
      RECT 57.315 4.170 57.340 5.840 ;
      RECT 57.500 4.170 57.525 5.840 ;
      RECT 58.335 4.170 58.360 5.840 ;
      RECT 58.520 4.170 58.545 5.840 ;
      RECT 59.355 4.170 59.380 5.840 ;
      RECT 59.540 4.170 59.565 5.840 ;
      RECT 60.375 4.170 60.400 5.840 ;
      RECT 60.560 4.170 60.585 5.840 ;
      RECT 61.395 4.170 61.420 5.840 ;
      RECT 61.580 4.170 61.605 5.840 ;
      RECT 62.415 4.170 62.440 5.840 ;
      RECT 62.600 4.170 62.625 5.840 ;
      RECT 63.435 4.170 63.460 5.840 ;
      RECT 63.620 4.170 63.645 5.840 ;
      RECT 64.455 4.170 64.480 5.840 ;
      RECT 64.640 4.170 64.665 5.840 ;
      RECT 65.475 4.170 65.500 5.840 ;
      RECT 65.660 4.170 65.685 5.840 ;
      RECT 66.495 4.170 66.520 5.840 ;
      RECT 66.680 4.170 66.705 5.840 ;
      RECT 67.515 4.170 67.540 5.840 ;
      RECT 67.700 4.170 67.725 5.840 ;
      RECT 68.535 4.170 68.560 5.840 ;
      RECT 68.720 4.170 68.745 5.840 ;
      RECT 70.925 4.170 71.135 5.840 ;
      RECT 24.530 5.840 24.690 6.380 ;
      RECT 70.950 5.840 71.110 6.380 ;
      RECT 26.855 6.100 46.525 6.360 ;
      RECT 49.115 6.100 68.785 6.360 ;
    LAYER Metal2 ;
      RECT 0.860 1.955 1.060 2.570 ;
      RECT 14.810 1.955 15.010 2.570 ;
      RECT 0.810 2.570 0.860 2.870 ;
      RECT 1.060 2.570 1.110 2.870 ;
      RECT 1.320 2.570 3.390 2.870 ;
      RECT 3.600 2.570 6.180 2.870 ;
      RECT 6.390 2.570 9.750 2.870 ;
      RECT 11.220 2.570 11.520 2.870 ;
      RECT 11.730 2.570 13.290 2.870 ;
      RECT 13.500 2.570 13.800 2.870 ;
      RECT 14.760 2.570 15.060 2.870 ;
      RECT 15.270 2.570 17.340 2.870 ;
      RECT 17.550 2.570 20.910 2.870 ;
      RECT 9.500 2.870 9.700 6.865 ;
      RECT 11.270 2.870 11.470 6.445 ;
      RECT 11.780 2.870 11.980 6.865 ;
      RECT 13.040 2.870 13.240 6.865 ;
      RECT 13.550 2.870 13.750 6.445 ;
      RECT 20.660 2.870 20.860 6.445 ;
      RECT 25.640 2.920 25.940 3.930 ;
      RECT 24.465 4.170 47.420 5.840 ;
      RECT 48.100 4.170 71.175 5.840 ;
      RECT 26.800 6.080 27.200 6.445 ;
      RECT 49.110 6.080 49.410 6.865 ;
    LAYER Metal3 ;
      RECT 0.815 2.000 15.055 2.200 ;
      RECT 11.225 6.200 27.145 6.400 ;
      RECT 9.455 6.620 49.405 6.820 ;
  END
END CMOS2CML_X1

END LIBRARY
