# CMOS2CML_X1: LEF abstract written by exitswing.lef from the cell's GDS. Do not edit; regenerate.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CMOS2CML_X1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN CMOS2CML_X1 0 0 ;
  SIZE 70.560 BY 7.560 ;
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
        RECT 0.000 3.680 70.560 3.880 ;
    END
  END VBN
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 45.020 4.170 45.220 5.840 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 44.540 4.170 44.740 5.840 ;
    END
  END OUTN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.040 70.560 7.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 70.560 0.520 ;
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
      RECT 12.310 0.520 12.470 1.710 ;
      RECT 14.080 0.520 14.240 1.710 ;
      RECT 15.100 0.520 15.260 1.710 ;
      RECT 16.120 0.520 16.280 1.710 ;
      RECT 17.140 0.520 17.300 1.710 ;
      RECT 18.160 0.520 18.320 1.710 ;
      RECT 31.185 0.520 31.345 2.720 ;
      RECT 32.545 0.520 32.705 2.720 ;
      RECT 33.905 0.520 34.065 2.720 ;
      RECT 35.265 0.520 35.425 2.720 ;
      RECT 36.625 0.520 36.785 2.720 ;
      RECT 37.985 0.520 38.145 2.720 ;
      RECT 39.345 0.520 39.505 2.720 ;
      RECT 40.705 0.520 40.865 2.720 ;
      RECT 42.065 0.520 42.225 2.720 ;
      RECT 43.425 0.520 43.585 2.720 ;
      RECT 44.785 0.520 44.945 2.720 ;
      RECT 46.145 0.520 46.305 2.720 ;
      RECT 47.505 0.520 47.665 2.720 ;
      RECT 48.865 0.520 49.025 2.720 ;
      RECT 50.225 0.520 50.385 2.720 ;
      RECT 51.585 0.520 51.745 2.720 ;
      RECT 52.945 0.520 53.105 2.720 ;
      RECT 54.305 0.520 54.465 2.720 ;
      RECT 55.665 0.520 55.825 2.720 ;
      RECT 57.025 0.520 57.185 2.720 ;
      RECT 58.385 0.520 58.545 2.720 ;
      RECT 31.865 0.760 32.025 3.000 ;
      RECT 33.225 0.760 33.385 3.000 ;
      RECT 34.585 0.760 34.745 3.000 ;
      RECT 35.945 0.760 36.105 3.000 ;
      RECT 37.305 0.760 37.465 3.000 ;
      RECT 38.665 0.760 38.825 3.000 ;
      RECT 40.025 0.760 40.185 3.000 ;
      RECT 41.385 0.760 41.545 3.000 ;
      RECT 42.745 0.760 42.905 3.000 ;
      RECT 44.105 0.760 44.265 3.000 ;
      RECT 45.465 0.760 45.625 3.000 ;
      RECT 46.825 0.760 46.985 3.000 ;
      RECT 48.185 0.760 48.345 3.000 ;
      RECT 49.545 0.760 49.705 3.000 ;
      RECT 50.905 0.760 51.065 3.000 ;
      RECT 52.265 0.760 52.425 3.000 ;
      RECT 53.625 0.760 53.785 3.000 ;
      RECT 54.985 0.760 55.145 3.000 ;
      RECT 56.345 0.760 56.505 3.000 ;
      RECT 57.705 0.760 57.865 3.000 ;
      RECT 1.390 0.770 1.550 2.570 ;
      RECT 3.670 0.770 3.830 2.570 ;
      RECT 4.690 0.770 4.850 2.570 ;
      RECT 6.460 0.770 6.620 2.570 ;
      RECT 7.480 0.770 7.640 2.570 ;
      RECT 8.500 0.770 8.660 2.570 ;
      RECT 9.520 0.770 9.680 2.570 ;
      RECT 11.800 0.770 11.960 2.570 ;
      RECT 12.820 0.770 12.980 2.570 ;
      RECT 14.590 0.770 14.750 2.570 ;
      RECT 15.610 0.770 15.770 2.570 ;
      RECT 16.630 0.770 16.790 2.570 ;
      RECT 17.650 0.770 17.810 2.570 ;
      RECT 20.150 1.020 20.310 7.040 ;
      RECT 21.500 1.020 21.660 4.170 ;
      RECT 68.070 1.020 68.230 4.170 ;
      RECT 69.420 1.020 69.580 7.040 ;
      RECT 0.810 1.940 1.110 2.870 ;
      RECT 3.090 1.940 3.390 2.870 ;
      RECT 5.880 1.940 6.180 2.870 ;
      RECT 11.220 1.940 11.520 2.870 ;
      RECT 14.010 1.940 14.310 2.870 ;
      RECT 1.320 2.570 1.620 2.870 ;
      RECT 3.600 2.570 3.900 2.870 ;
      RECT 4.620 2.570 4.920 2.870 ;
      RECT 6.390 2.570 6.690 2.870 ;
      RECT 7.410 2.570 7.710 2.870 ;
      RECT 8.430 2.570 8.730 2.870 ;
      RECT 9.450 2.570 9.750 2.870 ;
      RECT 11.730 2.570 12.030 2.870 ;
      RECT 12.750 2.570 13.050 2.870 ;
      RECT 14.520 2.570 14.820 2.870 ;
      RECT 15.540 2.570 15.840 2.870 ;
      RECT 16.560 2.570 16.860 2.870 ;
      RECT 17.580 2.570 17.880 2.870 ;
      RECT 1.390 2.870 1.550 6.510 ;
      RECT 3.670 2.870 3.830 6.510 ;
      RECT 4.690 2.870 4.850 6.510 ;
      RECT 6.460 2.870 6.620 6.510 ;
      RECT 7.480 2.870 7.640 6.510 ;
      RECT 8.500 2.870 8.660 6.510 ;
      RECT 9.520 2.870 9.680 6.510 ;
      RECT 11.800 2.870 11.960 6.510 ;
      RECT 12.820 2.870 12.980 6.510 ;
      RECT 14.590 2.870 14.750 6.510 ;
      RECT 15.610 2.870 15.770 6.510 ;
      RECT 16.630 2.870 16.790 6.510 ;
      RECT 17.650 2.870 17.810 6.510 ;
      RECT 22.610 2.920 22.910 3.220 ;
      RECT 23.310 3.000 66.420 3.700 ;
      RECT 23.380 3.700 23.540 5.880 ;
      RECT 24.400 3.700 24.560 5.880 ;
      RECT 25.420 3.700 25.580 5.880 ;
      RECT 26.440 3.700 26.600 5.880 ;
      RECT 27.460 3.700 27.620 5.880 ;
      RECT 28.480 3.700 28.640 5.880 ;
      RECT 29.500 3.700 29.660 5.880 ;
      RECT 30.520 3.700 30.680 5.880 ;
      RECT 31.540 3.700 31.700 5.880 ;
      RECT 32.560 3.700 32.720 5.880 ;
      RECT 33.580 3.700 33.740 5.880 ;
      RECT 34.600 3.700 34.760 5.880 ;
      RECT 35.620 3.700 35.780 5.880 ;
      RECT 36.640 3.700 36.800 5.880 ;
      RECT 37.660 3.700 37.820 5.880 ;
      RECT 38.680 3.700 38.840 5.880 ;
      RECT 39.700 3.700 39.860 5.880 ;
      RECT 40.720 3.700 40.880 5.880 ;
      RECT 41.740 3.700 41.900 5.880 ;
      RECT 42.760 3.700 42.920 5.880 ;
      RECT 43.780 3.700 43.940 5.880 ;
      RECT 45.790 3.700 45.950 5.880 ;
      RECT 46.810 3.700 46.970 5.880 ;
      RECT 47.830 3.700 47.990 5.880 ;
      RECT 48.850 3.700 49.010 5.880 ;
      RECT 49.870 3.700 50.030 5.880 ;
      RECT 50.890 3.700 51.050 5.880 ;
      RECT 51.910 3.700 52.070 5.880 ;
      RECT 52.930 3.700 53.090 5.880 ;
      RECT 53.950 3.700 54.110 5.880 ;
      RECT 54.970 3.700 55.130 5.880 ;
      RECT 55.990 3.700 56.150 5.880 ;
      RECT 57.010 3.700 57.170 5.880 ;
      RECT 58.030 3.700 58.190 5.880 ;
      RECT 59.050 3.700 59.210 5.880 ;
      RECT 60.070 3.700 60.230 5.880 ;
      RECT 61.090 3.700 61.250 5.880 ;
      RECT 62.110 3.700 62.270 5.880 ;
      RECT 63.130 3.700 63.290 5.880 ;
      RECT 64.150 3.700 64.310 5.880 ;
      RECT 65.170 3.700 65.330 5.880 ;
      RECT 66.190 3.700 66.350 5.880 ;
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
      RECT 12.310 3.870 12.470 7.040 ;
      RECT 14.080 3.870 14.240 7.040 ;
      RECT 15.100 3.870 15.260 7.040 ;
      RECT 16.120 3.870 16.280 7.040 ;
      RECT 17.140 3.870 17.300 7.040 ;
      RECT 18.160 3.870 18.320 7.040 ;
      RECT 23.890 3.920 24.050 5.880 ;
      RECT 24.910 3.920 25.070 5.880 ;
      RECT 25.930 3.920 26.090 5.880 ;
      RECT 26.950 3.920 27.110 5.880 ;
      RECT 27.970 3.920 28.130 5.880 ;
      RECT 28.990 3.920 29.150 5.880 ;
      RECT 30.010 3.920 30.170 5.880 ;
      RECT 31.030 3.920 31.190 5.880 ;
      RECT 32.050 3.920 32.210 5.880 ;
      RECT 33.070 3.920 33.230 5.880 ;
      RECT 34.090 3.920 34.250 5.880 ;
      RECT 35.110 3.920 35.270 5.880 ;
      RECT 36.130 3.920 36.290 5.880 ;
      RECT 37.150 3.920 37.310 5.880 ;
      RECT 38.170 3.920 38.330 5.880 ;
      RECT 39.190 3.920 39.350 5.880 ;
      RECT 40.210 3.920 40.370 5.880 ;
      RECT 41.230 3.920 41.390 5.880 ;
      RECT 42.250 3.920 42.410 5.880 ;
      RECT 43.270 3.920 43.430 5.880 ;
      RECT 46.300 3.920 46.460 5.880 ;
      RECT 47.320 3.920 47.480 5.880 ;
      RECT 48.340 3.920 48.500 5.880 ;
      RECT 49.360 3.920 49.520 5.880 ;
      RECT 50.380 3.920 50.540 5.880 ;
      RECT 51.400 3.920 51.560 5.880 ;
      RECT 52.420 3.920 52.580 5.880 ;
      RECT 53.440 3.920 53.600 5.880 ;
      RECT 54.460 3.920 54.620 5.880 ;
      RECT 55.480 3.920 55.640 5.880 ;
      RECT 56.500 3.920 56.660 5.880 ;
      RECT 57.520 3.920 57.680 5.880 ;
      RECT 58.540 3.920 58.700 5.880 ;
      RECT 59.560 3.920 59.720 5.880 ;
      RECT 60.580 3.920 60.740 5.880 ;
      RECT 61.600 3.920 61.760 5.880 ;
      RECT 62.620 3.920 62.780 5.880 ;
      RECT 63.640 3.920 63.800 5.880 ;
      RECT 64.660 3.920 64.820 5.880 ;
      RECT 65.680 3.920 65.840 5.880 ;
      RECT 21.475 4.170 21.685 5.840 ;
      RECT 23.865 4.170 23.890 5.840 ;
      RECT 24.050 4.170 24.075 5.840 ;
      RECT 24.885 4.170 24.910 5.840 ;
      RECT 25.070 4.170 25.095 5.840 ;
      RECT 25.905 4.170 25.930 5.840 ;
      RECT 26.090 4.170 26.115 5.840 ;
      RECT 26.925 4.170 26.950 5.840 ;
      RECT 27.110 4.170 27.135 5.840 ;
      RECT 27.945 4.170 27.970 5.840 ;
      RECT 28.130 4.170 28.155 5.840 ;
      RECT 28.965 4.170 28.990 5.840 ;
      RECT 29.150 4.170 29.175 5.840 ;
      RECT 29.985 4.170 30.010 5.840 ;
      RECT 30.170 4.170 30.195 5.840 ;
      RECT 31.005 4.170 31.030 5.840 ;
      RECT 31.190 4.170 31.215 5.840 ;
      RECT 32.025 4.170 32.050 5.840 ;
      RECT 32.210 4.170 32.235 5.840 ;
      RECT 33.045 4.170 33.070 5.840 ;
      RECT 33.230 4.170 33.255 5.840 ;
      RECT 34.065 4.170 34.090 5.840 ;
      RECT 34.250 4.170 34.275 5.840 ;
      RECT 35.085 4.170 35.110 5.840 ;
      RECT 35.270 4.170 35.295 5.840 ;
      RECT 36.105 4.170 36.130 5.840 ;
      RECT 36.290 4.170 36.315 5.840 ;
      RECT 37.125 4.170 37.150 5.840 ;
      RECT 37.310 4.170 37.335 5.840 ;
      RECT 38.145 4.170 38.170 5.840 ;
      RECT 38.330 4.170 38.355 5.840 ;
      RECT 39.165 4.170 39.190 5.840 ;
      RECT 39.350 4.170 39.375 5.840 ;
      RECT 40.185 4.170 40.210 5.840 ;
      RECT 40.370 4.170 40.395 5.840 ;
      RECT 41.205 4.170 41.230 5.840 ;
      RECT 41.390 4.170 41.415 5.840 ;
      RECT 42.225 4.170 42.250 5.840 ;
      RECT 42.410 4.170 42.435 5.840 ;
      RECT 43.245 4.170 43.270 5.840 ;
      RECT 43.430 4.170 43.455 5.840 ;
      RECT 46.275 4.170 46.300 5.840 ;
      RECT 46.460 4.170 46.485 5.840 ;
      RECT 47.295 4.170 47.320 5.840 ;
      RECT 47.480 4.170 47.505 5.840 ;
      RECT 48.315 4.170 48.340 5.840 ;
      RECT 48.500 4.170 48.525 5.840 ;
      RECT 49.335 4.170 49.360 5.840 ;
      RECT 49.520 4.170 49.545 5.840 ;
      RECT 50.355 4.170 50.380 5.840 ;
      RECT 50.540 4.170 50.565 5.840 ;
      RECT 51.375 4.170 51.400 5.840 ;
      RECT 51.560 4.170 51.585 5.840 ;
      RECT 52.395 4.170 52.420 5.840 ;
      RECT 52.580 4.170 52.605 5.840 ;
      RECT 53.415 4.170 53.440 5.840 ;
      RECT 53.600 4.170 53.625 5.840 ;
      RECT 54.435 4.170 54.460 5.840 ;
      RECT 54.620 4.170 54.645 5.840 ;
      RECT 55.455 4.170 55.480 5.840 ;
      RECT 55.640 4.170 55.665 5.840 ;
      RECT 56.475 4.170 56.500 5.840 ;
      RECT 56.660 4.170 56.685 5.840 ;
      RECT 57.495 4.170 57.520 5.840 ;
      RECT 57.680 4.170 57.705 5.840 ;
      RECT 58.515 4.170 58.540 5.840 ;
      RECT 58.700 4.170 58.725 5.840 ;
      RECT 59.535 4.170 59.560 5.840 ;
      RECT 59.720 4.170 59.745 5.840 ;
      RECT 60.555 4.170 60.580 5.840 ;
      RECT 60.740 4.170 60.765 5.840 ;
      RECT 61.575 4.170 61.600 5.840 ;
      RECT 61.760 4.170 61.785 5.840 ;
      RECT 62.595 4.170 62.620 5.840 ;
      RECT 62.780 4.170 62.805 5.840 ;
      RECT 63.615 4.170 63.640 5.840 ;
      RECT 63.800 4.170 63.825 5.840 ;
      RECT 64.635 4.170 64.660 5.840 ;
      RECT 64.820 4.170 64.845 5.840 ;
      RECT 65.655 4.170 65.680 5.840 ;
      RECT 65.840 4.170 65.865 5.840 ;
      RECT 68.045 4.170 68.255 5.840 ;
      RECT 21.500 5.840 21.660 6.380 ;
      RECT 68.070 5.840 68.230 6.380 ;
      RECT 23.825 6.100 43.495 6.360 ;
      RECT 46.235 6.100 65.905 6.360 ;
    LAYER Metal2 ;
      RECT 0.860 1.955 1.060 2.570 ;
      RECT 11.270 1.955 11.470 2.570 ;
      RECT 0.810 2.570 0.860 2.870 ;
      RECT 1.060 2.570 1.110 2.870 ;
      RECT 1.320 2.570 3.390 2.870 ;
      RECT 3.600 2.570 6.180 2.870 ;
      RECT 6.390 2.570 9.750 2.870 ;
      RECT 11.220 2.570 11.520 2.870 ;
      RECT 11.730 2.570 14.310 2.870 ;
      RECT 14.520 2.570 17.880 2.870 ;
      RECT 9.500 2.870 9.700 6.865 ;
      RECT 17.630 2.870 17.830 6.445 ;
      RECT 22.610 2.920 22.910 3.930 ;
      RECT 21.435 4.170 44.540 5.840 ;
      RECT 45.220 4.170 68.295 5.840 ;
      RECT 23.770 6.080 24.170 6.445 ;
      RECT 46.230 6.080 46.530 6.865 ;
    LAYER Metal3 ;
      RECT 0.815 2.000 11.515 2.200 ;
      RECT 17.585 6.200 24.115 6.400 ;
      RECT 9.455 6.620 46.525 6.820 ;
  END
END CMOS2CML_X1

END LIBRARY
