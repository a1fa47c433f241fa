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
      RECT 31.185 0.520 31.345 0.740 ;
      RECT 32.545 0.520 32.705 0.740 ;
      RECT 33.905 0.520 34.065 0.740 ;
      RECT 35.265 0.520 35.425 0.740 ;
      RECT 36.625 0.520 36.785 0.740 ;
      RECT 37.985 0.520 38.145 0.740 ;
      RECT 39.345 0.520 39.505 0.740 ;
      RECT 40.705 0.520 40.865 0.740 ;
      RECT 42.065 0.520 42.225 0.740 ;
      RECT 43.425 0.520 43.585 0.740 ;
      RECT 44.785 0.520 44.945 0.740 ;
      RECT 46.145 0.520 46.305 0.740 ;
      RECT 47.505 0.520 47.665 0.740 ;
      RECT 48.865 0.520 49.025 0.740 ;
      RECT 50.225 0.520 50.385 0.740 ;
      RECT 51.585 0.520 51.745 0.740 ;
      RECT 52.945 0.520 53.105 0.740 ;
      RECT 54.305 0.520 54.465 0.740 ;
      RECT 55.665 0.520 55.825 0.740 ;
      RECT 57.025 0.520 57.185 0.740 ;
      RECT 58.385 0.520 58.545 0.740 ;
      RECT 20.290 0.740 69.440 1.020 ;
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
      RECT 20.150 1.020 69.420 6.820 ;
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
      RECT 20.150 6.820 20.310 7.040 ;
    LAYER Metal2 ;
      RECT 20.290 0.000 69.440 3.930 ;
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
      RECT 20.290 3.930 44.300 6.080 ;
      RECT 45.460 3.930 69.440 6.080 ;
      RECT 44.300 4.170 44.540 5.840 ;
      RECT 45.220 4.170 45.460 5.840 ;
      RECT 20.290 6.080 69.440 7.560 ;
    LAYER Metal3 ;
      RECT 20.290 0.000 69.440 3.440 ;
      RECT 0.815 2.000 11.515 2.200 ;
      RECT 20.290 4.120 69.440 4.170 ;
      RECT 20.290 4.170 44.540 5.840 ;
      RECT 44.740 4.170 45.020 5.840 ;
      RECT 45.220 4.170 69.440 7.560 ;
      RECT 20.290 5.840 45.220 7.560 ;
      RECT 17.585 6.200 20.290 6.400 ;
      RECT 9.455 6.620 20.290 6.820 ;
  END
END CMOS2CML_X1

END LIBRARY
