# CMOS2CML_X1: LEF abstract written by exitswing.lef from the cell's GDS. Do not edit; regenerate.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CMOS2CML_X1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN CMOS2CML_X1 0 0 ;
  SIZE 58.560 BY 7.560 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 3.340 1.060 4.690 ;
    END
  END A
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.680 58.560 3.880 ;
    END
  END VBN
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 33.020 4.170 33.220 5.840 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 32.540 4.170 32.740 5.840 ;
    END
  END OUTN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.040 58.560 7.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 58.560 0.520 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.880 0.520 1.040 1.710 ;
      RECT 1.900 0.520 2.060 1.710 ;
      RECT 2.920 0.520 3.080 1.710 ;
      RECT 4.180 0.520 4.340 1.710 ;
      RECT 5.200 0.520 5.360 1.710 ;
      RECT 6.220 0.520 6.380 1.710 ;
      RECT 19.215 0.520 19.375 2.720 ;
      RECT 20.575 0.520 20.735 2.720 ;
      RECT 21.935 0.520 22.095 2.720 ;
      RECT 23.295 0.520 23.455 2.720 ;
      RECT 24.655 0.520 24.815 2.720 ;
      RECT 26.015 0.520 26.175 2.720 ;
      RECT 27.375 0.520 27.535 2.720 ;
      RECT 28.735 0.520 28.895 2.720 ;
      RECT 30.095 0.520 30.255 2.720 ;
      RECT 31.455 0.520 31.615 2.720 ;
      RECT 32.815 0.520 32.975 2.720 ;
      RECT 34.175 0.520 34.335 2.720 ;
      RECT 35.535 0.520 35.695 2.720 ;
      RECT 36.895 0.520 37.055 2.720 ;
      RECT 38.255 0.520 38.415 2.720 ;
      RECT 39.615 0.520 39.775 2.720 ;
      RECT 40.975 0.520 41.135 2.720 ;
      RECT 42.335 0.520 42.495 2.720 ;
      RECT 43.695 0.520 43.855 2.720 ;
      RECT 45.055 0.520 45.215 2.720 ;
      RECT 46.415 0.520 46.575 2.720 ;
      RECT 19.895 0.760 20.055 3.000 ;
      RECT 21.255 0.760 21.415 3.000 ;
      RECT 22.615 0.760 22.775 3.000 ;
      RECT 23.975 0.760 24.135 3.000 ;
      RECT 25.335 0.760 25.495 3.000 ;
      RECT 26.695 0.760 26.855 3.000 ;
      RECT 28.055 0.760 28.215 3.000 ;
      RECT 29.415 0.760 29.575 3.000 ;
      RECT 30.775 0.760 30.935 3.000 ;
      RECT 32.135 0.760 32.295 3.000 ;
      RECT 33.495 0.760 33.655 3.000 ;
      RECT 34.855 0.760 35.015 3.000 ;
      RECT 36.215 0.760 36.375 3.000 ;
      RECT 37.575 0.760 37.735 3.000 ;
      RECT 38.935 0.760 39.095 3.000 ;
      RECT 40.295 0.760 40.455 3.000 ;
      RECT 41.655 0.760 41.815 3.000 ;
      RECT 43.015 0.760 43.175 3.000 ;
      RECT 44.375 0.760 44.535 3.000 ;
      RECT 45.735 0.760 45.895 3.000 ;
      RECT 1.390 0.770 1.550 3.340 ;
      RECT 2.410 0.770 2.570 3.340 ;
      RECT 4.690 0.770 4.850 3.340 ;
      RECT 5.710 0.770 5.870 3.340 ;
      RECT 8.210 1.020 8.370 7.040 ;
      RECT 9.560 1.020 9.720 4.170 ;
      RECT 56.070 1.020 56.230 4.170 ;
      RECT 57.420 1.020 57.580 7.040 ;
      RECT 0.810 2.760 1.110 3.640 ;
      RECT 4.110 2.760 4.410 3.640 ;
      RECT 10.670 2.920 10.970 3.220 ;
      RECT 11.370 3.000 54.420 3.700 ;
      RECT 1.320 3.340 1.620 3.640 ;
      RECT 2.340 3.340 2.640 3.640 ;
      RECT 4.620 3.340 4.920 3.640 ;
      RECT 5.640 3.340 5.940 3.640 ;
      RECT 1.390 3.640 1.550 6.670 ;
      RECT 2.410 3.640 2.570 6.670 ;
      RECT 4.690 3.640 4.850 6.670 ;
      RECT 5.710 3.640 5.870 6.670 ;
      RECT 11.440 3.700 11.600 5.880 ;
      RECT 12.460 3.700 12.620 5.880 ;
      RECT 13.480 3.700 13.640 5.880 ;
      RECT 14.500 3.700 14.660 5.880 ;
      RECT 15.520 3.700 15.680 5.880 ;
      RECT 16.540 3.700 16.700 5.880 ;
      RECT 17.560 3.700 17.720 5.880 ;
      RECT 18.580 3.700 18.740 5.880 ;
      RECT 19.600 3.700 19.760 5.880 ;
      RECT 20.620 3.700 20.780 5.880 ;
      RECT 21.640 3.700 21.800 5.880 ;
      RECT 22.660 3.700 22.820 5.880 ;
      RECT 23.680 3.700 23.840 5.880 ;
      RECT 24.700 3.700 24.860 5.880 ;
      RECT 25.720 3.700 25.880 5.880 ;
      RECT 26.740 3.700 26.900 5.880 ;
      RECT 27.760 3.700 27.920 5.880 ;
      RECT 28.780 3.700 28.940 5.880 ;
      RECT 29.800 3.700 29.960 5.880 ;
      RECT 30.820 3.700 30.980 5.880 ;
      RECT 31.840 3.700 32.000 5.880 ;
      RECT 33.790 3.700 33.950 5.880 ;
      RECT 34.810 3.700 34.970 5.880 ;
      RECT 35.830 3.700 35.990 5.880 ;
      RECT 36.850 3.700 37.010 5.880 ;
      RECT 37.870 3.700 38.030 5.880 ;
      RECT 38.890 3.700 39.050 5.880 ;
      RECT 39.910 3.700 40.070 5.880 ;
      RECT 40.930 3.700 41.090 5.880 ;
      RECT 41.950 3.700 42.110 5.880 ;
      RECT 42.970 3.700 43.130 5.880 ;
      RECT 43.990 3.700 44.150 5.880 ;
      RECT 45.010 3.700 45.170 5.880 ;
      RECT 46.030 3.700 46.190 5.880 ;
      RECT 47.050 3.700 47.210 5.880 ;
      RECT 48.070 3.700 48.230 5.880 ;
      RECT 49.090 3.700 49.250 5.880 ;
      RECT 50.110 3.700 50.270 5.880 ;
      RECT 51.130 3.700 51.290 5.880 ;
      RECT 52.150 3.700 52.310 5.880 ;
      RECT 53.170 3.700 53.330 5.880 ;
      RECT 54.190 3.700 54.350 5.880 ;
      RECT 11.950 3.920 12.110 5.880 ;
      RECT 12.970 3.920 13.130 5.880 ;
      RECT 13.990 3.920 14.150 5.880 ;
      RECT 15.010 3.920 15.170 5.880 ;
      RECT 16.030 3.920 16.190 5.880 ;
      RECT 17.050 3.920 17.210 5.880 ;
      RECT 18.070 3.920 18.230 5.880 ;
      RECT 19.090 3.920 19.250 5.880 ;
      RECT 20.110 3.920 20.270 5.880 ;
      RECT 21.130 3.920 21.290 5.880 ;
      RECT 22.150 3.920 22.310 5.880 ;
      RECT 23.170 3.920 23.330 5.880 ;
      RECT 24.190 3.920 24.350 5.880 ;
      RECT 25.210 3.920 25.370 5.880 ;
      RECT 26.230 3.920 26.390 5.880 ;
      RECT 27.250 3.920 27.410 5.880 ;
      RECT 28.270 3.920 28.430 5.880 ;
      RECT 29.290 3.920 29.450 5.880 ;
      RECT 30.310 3.920 30.470 5.880 ;
      RECT 31.330 3.920 31.490 5.880 ;
      RECT 34.300 3.920 34.460 5.880 ;
      RECT 35.320 3.920 35.480 5.880 ;
      RECT 36.340 3.920 36.500 5.880 ;
      RECT 37.360 3.920 37.520 5.880 ;
      RECT 38.380 3.920 38.540 5.880 ;
      RECT 39.400 3.920 39.560 5.880 ;
      RECT 40.420 3.920 40.580 5.880 ;
      RECT 41.440 3.920 41.600 5.880 ;
      RECT 42.460 3.920 42.620 5.880 ;
      RECT 43.480 3.920 43.640 5.880 ;
      RECT 44.500 3.920 44.660 5.880 ;
      RECT 45.520 3.920 45.680 5.880 ;
      RECT 46.540 3.920 46.700 5.880 ;
      RECT 47.560 3.920 47.720 5.880 ;
      RECT 48.580 3.920 48.740 5.880 ;
      RECT 49.600 3.920 49.760 5.880 ;
      RECT 50.620 3.920 50.780 5.880 ;
      RECT 51.640 3.920 51.800 5.880 ;
      RECT 52.660 3.920 52.820 5.880 ;
      RECT 53.680 3.920 53.840 5.880 ;
      RECT 9.535 4.170 9.745 5.840 ;
      RECT 11.925 4.170 11.950 5.840 ;
      RECT 12.110 4.170 12.135 5.840 ;
      RECT 12.945 4.170 12.970 5.840 ;
      RECT 13.130 4.170 13.155 5.840 ;
      RECT 13.965 4.170 13.990 5.840 ;
      RECT 14.150 4.170 14.175 5.840 ;
      RECT 14.985 4.170 15.010 5.840 ;
      RECT 15.170 4.170 15.195 5.840 ;
      RECT 16.005 4.170 16.030 5.840 ;
      RECT 16.190 4.170 16.215 5.840 ;
      RECT 17.025 4.170 17.050 5.840 ;
      RECT 17.210 4.170 17.235 5.840 ;
      RECT 18.045 4.170 18.070 5.840 ;
      RECT 18.230 4.170 18.255 5.840 ;
      RECT 19.065 4.170 19.090 5.840 ;
      RECT 19.250 4.170 19.275 5.840 ;
      RECT 20.085 4.170 20.110 5.840 ;
      RECT 20.270 4.170 20.295 5.840 ;
      RECT 21.105 4.170 21.130 5.840 ;
      RECT 21.290 4.170 21.315 5.840 ;
      RECT 22.125 4.170 22.150 5.840 ;
      RECT 22.310 4.170 22.335 5.840 ;
      RECT 23.145 4.170 23.170 5.840 ;
      RECT 23.330 4.170 23.355 5.840 ;
      RECT 24.165 4.170 24.190 5.840 ;
      RECT 24.350 4.170 24.375 5.840 ;
      RECT 25.185 4.170 25.210 5.840 ;
      RECT 25.370 4.170 25.395 5.840 ;
      RECT 26.205 4.170 26.230 5.840 ;
      RECT 26.390 4.170 26.415 5.840 ;
      RECT 27.225 4.170 27.250 5.840 ;
      RECT 27.410 4.170 27.435 5.840 ;
      RECT 28.245 4.170 28.270 5.840 ;
      RECT 28.430 4.170 28.455 5.840 ;
      RECT 29.265 4.170 29.290 5.840 ;
      RECT 29.450 4.170 29.475 5.840 ;
      RECT 30.285 4.170 30.310 5.840 ;
      RECT 30.470 4.170 30.495 5.840 ;
      RECT 31.305 4.170 31.330 5.840 ;
      RECT 31.490 4.170 31.515 5.840 ;
      RECT 34.275 4.170 34.300 5.840 ;
      RECT 34.460 4.170 34.485 5.840 ;
      RECT 35.295 4.170 35.320 5.840 ;
      RECT 35.480 4.170 35.505 5.840 ;
      RECT 36.315 4.170 36.340 5.840 ;
      RECT 36.500 4.170 36.525 5.840 ;
      RECT 37.335 4.170 37.360 5.840 ;
      RECT 37.520 4.170 37.545 5.840 ;
      RECT 38.355 4.170 38.380 5.840 ;
      RECT 38.540 4.170 38.565 5.840 ;
      RECT 39.375 4.170 39.400 5.840 ;
      RECT 39.560 4.170 39.585 5.840 ;
      RECT 40.395 4.170 40.420 5.840 ;
      RECT 40.580 4.170 40.605 5.840 ;
      RECT 41.415 4.170 41.440 5.840 ;
      RECT 41.600 4.170 41.625 5.840 ;
      RECT 42.435 4.170 42.460 5.840 ;
      RECT 42.620 4.170 42.645 5.840 ;
      RECT 43.455 4.170 43.480 5.840 ;
      RECT 43.640 4.170 43.665 5.840 ;
      RECT 44.475 4.170 44.500 5.840 ;
      RECT 44.660 4.170 44.685 5.840 ;
      RECT 45.495 4.170 45.520 5.840 ;
      RECT 45.680 4.170 45.705 5.840 ;
      RECT 46.515 4.170 46.540 5.840 ;
      RECT 46.700 4.170 46.725 5.840 ;
      RECT 47.535 4.170 47.560 5.840 ;
      RECT 47.720 4.170 47.745 5.840 ;
      RECT 48.555 4.170 48.580 5.840 ;
      RECT 48.740 4.170 48.765 5.840 ;
      RECT 49.575 4.170 49.600 5.840 ;
      RECT 49.760 4.170 49.785 5.840 ;
      RECT 50.595 4.170 50.620 5.840 ;
      RECT 50.780 4.170 50.805 5.840 ;
      RECT 51.615 4.170 51.640 5.840 ;
      RECT 51.800 4.170 51.825 5.840 ;
      RECT 52.635 4.170 52.660 5.840 ;
      RECT 52.820 4.170 52.845 5.840 ;
      RECT 53.655 4.170 53.680 5.840 ;
      RECT 53.840 4.170 53.865 5.840 ;
      RECT 56.045 4.170 56.255 5.840 ;
      RECT 0.880 4.710 1.040 7.040 ;
      RECT 1.900 4.710 2.060 7.040 ;
      RECT 2.920 4.710 3.080 7.040 ;
      RECT 4.180 4.710 4.340 7.040 ;
      RECT 5.200 4.710 5.360 7.040 ;
      RECT 6.220 4.710 6.380 7.040 ;
      RECT 9.560 5.840 9.720 6.380 ;
      RECT 56.070 5.840 56.230 6.380 ;
      RECT 11.885 6.100 31.555 6.360 ;
      RECT 34.235 6.100 53.905 6.360 ;
    LAYER Metal2 ;
      RECT 10.670 2.920 10.970 3.930 ;
      RECT 0.810 3.340 0.860 3.640 ;
      RECT 1.060 3.340 1.110 3.640 ;
      RECT 1.320 3.340 4.410 3.640 ;
      RECT 4.620 3.340 5.940 3.640 ;
      RECT 2.390 3.640 2.590 6.865 ;
      RECT 5.690 3.640 5.890 6.445 ;
      RECT 9.495 4.170 32.540 5.840 ;
      RECT 33.220 4.170 56.295 5.840 ;
      RECT 11.830 6.080 12.230 6.445 ;
      RECT 34.230 6.080 34.530 6.865 ;
    LAYER Metal3 ;
      RECT 5.645 6.200 12.175 6.400 ;
      RECT 2.345 6.620 34.525 6.820 ;
  END
END CMOS2CML_X1

END LIBRARY
