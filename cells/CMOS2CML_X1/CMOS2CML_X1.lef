# CMOS2CML_X1: LEF abstract written by exitswing.lef from the cell's GDS. Do not edit; regenerate.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO CMOS2CML_X1
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN CMOS2CML_X1 0 0 ;
  SIZE 88.800 BY 7.560 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.860 2.570 1.060 3.380 ;
    END
  END A
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 3.680 88.800 3.880 ;
    END
  END VBN
  PIN OUTP
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 54.140 3.870 54.340 5.960 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 54.140 4.120 56.540 5.960 ;
    END
  END OUTP
  PIN OUTN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 53.660 3.870 53.860 5.960 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 51.460 4.120 53.860 5.960 ;
    END
  END OUTN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.040 88.800 7.560 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 4.600 88.800 6.740 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 88.800 0.520 ;
    END
    PORT
      LAYER TopMetal1 ;
        RECT 0.000 0.820 88.800 2.960 ;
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
      RECT 36.840 0.520 37.000 0.740 ;
      RECT 38.200 0.520 38.360 0.740 ;
      RECT 39.560 0.520 39.720 0.740 ;
      RECT 40.920 0.520 41.080 0.740 ;
      RECT 42.280 0.520 42.440 0.740 ;
      RECT 43.640 0.520 43.800 0.740 ;
      RECT 45.000 0.520 45.160 0.740 ;
      RECT 46.360 0.520 46.520 0.740 ;
      RECT 47.720 0.520 47.880 0.740 ;
      RECT 49.080 0.520 49.240 0.740 ;
      RECT 50.440 0.520 50.600 0.740 ;
      RECT 51.800 0.520 51.960 0.740 ;
      RECT 53.160 0.520 53.320 0.740 ;
      RECT 54.520 0.520 54.680 0.740 ;
      RECT 55.880 0.520 56.040 0.740 ;
      RECT 57.240 0.520 57.400 0.740 ;
      RECT 58.600 0.520 58.760 0.740 ;
      RECT 59.960 0.520 60.120 0.740 ;
      RECT 61.320 0.520 61.480 0.740 ;
      RECT 62.680 0.520 62.840 0.740 ;
      RECT 64.040 0.520 64.200 0.740 ;
      RECT 65.400 0.520 65.560 0.740 ;
      RECT 66.760 0.520 66.920 0.740 ;
      RECT 68.120 0.520 68.280 0.740 ;
      RECT 69.480 0.520 69.640 0.740 ;
      RECT 70.840 0.520 71.000 0.740 ;
      RECT 19.880 0.740 87.960 6.820 ;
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
      RECT 0.810 1.940 1.110 2.870 ;
      RECT 3.090 1.940 3.390 2.870 ;
      RECT 5.880 1.940 6.180 2.870 ;
      RECT 11.220 1.940 11.520 2.870 ;
      RECT 14.010 1.940 14.310 2.870 ;
      RECT 19.200 2.520 19.500 2.820 ;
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
      RECT 1.390 2.870 1.550 6.200 ;
      RECT 3.670 2.870 3.830 6.200 ;
      RECT 4.690 2.870 4.850 6.200 ;
      RECT 6.460 2.870 6.620 6.200 ;
      RECT 7.480 2.870 7.640 6.200 ;
      RECT 8.500 2.870 8.660 6.200 ;
      RECT 9.520 2.870 9.680 6.200 ;
      RECT 11.800 2.870 11.960 6.200 ;
      RECT 12.820 2.870 12.980 6.200 ;
      RECT 14.590 2.870 14.750 6.200 ;
      RECT 15.610 2.870 15.770 6.200 ;
      RECT 16.630 2.870 16.790 6.200 ;
      RECT 17.650 2.870 17.810 6.200 ;
      RECT 0.880 3.560 1.040 6.730 ;
      RECT 1.900 3.560 2.060 6.730 ;
      RECT 3.160 3.560 3.320 6.730 ;
      RECT 4.180 3.560 4.340 6.730 ;
      RECT 5.950 3.560 6.110 6.730 ;
      RECT 6.970 3.560 7.130 6.730 ;
      RECT 7.990 3.560 8.150 6.730 ;
      RECT 9.010 3.560 9.170 6.730 ;
      RECT 10.030 3.560 10.190 6.730 ;
      RECT 11.290 3.560 11.450 6.730 ;
      RECT 12.310 3.560 12.470 6.730 ;
      RECT 14.080 3.560 14.240 6.730 ;
      RECT 15.100 3.560 15.260 6.730 ;
      RECT 16.120 3.560 16.280 6.730 ;
      RECT 17.140 3.560 17.300 6.730 ;
      RECT 18.160 3.560 18.320 6.730 ;
      RECT 0.550 6.730 18.660 7.040 ;
      RECT 55.355 6.820 55.645 6.825 ;
      RECT 20.170 6.995 25.530 7.040 ;
      RECT 82.310 6.995 87.670 7.040 ;
    LAYER Metal2 ;
      RECT 0.000 0.000 88.800 0.520 ;
      RECT 19.880 0.520 87.960 3.630 ;
      RECT 0.860 1.955 1.060 2.570 ;
      RECT 11.270 1.955 11.470 2.570 ;
      RECT 19.200 2.520 19.500 3.930 ;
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
      RECT 19.880 3.630 53.420 6.200 ;
      RECT 54.580 3.630 87.960 6.200 ;
      RECT 53.420 3.870 53.660 5.960 ;
      RECT 54.340 3.870 54.580 5.960 ;
      RECT 19.880 6.200 87.960 7.105 ;
      RECT 0.000 7.105 88.800 7.560 ;
    LAYER Metal3 ;
      RECT 0.000 0.000 88.800 0.520 ;
      RECT 19.880 0.520 87.960 3.440 ;
      RECT 0.815 2.000 11.515 2.200 ;
      RECT 19.880 4.120 51.460 5.960 ;
      RECT 56.540 4.120 87.960 5.960 ;
      RECT 19.880 5.960 51.220 6.200 ;
      RECT 56.780 5.960 87.960 6.400 ;
      RECT 17.585 6.200 56.780 6.400 ;
      RECT 19.880 6.400 87.960 7.060 ;
      RECT 9.455 6.620 19.880 6.820 ;
      RECT 0.000 7.060 88.800 7.560 ;
    LAYER Metal4 ;
      RECT 0.000 0.000 88.800 0.520 ;
      RECT 0.000 7.040 88.800 7.560 ;
    LAYER Metal5 ;
      RECT 0.000 0.000 88.800 1.760 ;
      RECT 0.000 5.800 88.800 7.560 ;
  END
END CMOS2CML_X1

END LIBRARY
