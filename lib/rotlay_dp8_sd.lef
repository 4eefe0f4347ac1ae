VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rotlay_dp8_sd
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN rotlay_dp8_sd 0.000 0.000 ;
  SIZE 40.940 BY 25.500 ;
  SYMMETRY X Y ;
  PIN A0[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 3.590 0.380 3.890 ;
    END
  END A0[0]
  PIN A0[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 6.310 0.380 6.610 ;
    END
  END A0[1]
  PIN A0[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 9.030 0.380 9.330 ;
    END
  END A0[2]
  PIN A0[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 11.750 0.380 12.050 ;
    END
  END A0[3]
  PIN A0[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 14.470 0.380 14.770 ;
    END
  END A0[4]
  PIN A0[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 17.190 0.380 17.490 ;
    END
  END A0[5]
  PIN A0[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 19.910 0.380 20.210 ;
    END
  END A0[6]
  PIN A0[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 22.630 0.380 22.930 ;
    END
  END A0[7]
  PIN A1[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 4.270 0.380 4.570 ;
    END
  END A1[0]
  PIN A1[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 6.990 0.380 7.290 ;
    END
  END A1[1]
  PIN A1[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 9.710 0.380 10.010 ;
    END
  END A1[2]
  PIN A1[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 12.430 0.380 12.730 ;
    END
  END A1[3]
  PIN A1[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 15.150 0.380 15.450 ;
    END
  END A1[4]
  PIN A1[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 17.870 0.380 18.170 ;
    END
  END A1[5]
  PIN A1[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 20.590 0.380 20.890 ;
    END
  END A1[6]
  PIN A1[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 23.310 0.380 23.610 ;
    END
  END A1[7]
  PIN A2[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 4.950 0.380 5.250 ;
    END
  END A2[0]
  PIN A2[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 7.670 0.380 7.970 ;
    END
  END A2[1]
  PIN A2[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 10.390 0.380 10.690 ;
    END
  END A2[2]
  PIN A2[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 13.110 0.380 13.410 ;
    END
  END A2[3]
  PIN A2[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 15.830 0.380 16.130 ;
    END
  END A2[4]
  PIN A2[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 18.550 0.380 18.850 ;
    END
  END A2[5]
  PIN A2[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 21.270 0.380 21.570 ;
    END
  END A2[6]
  PIN A2[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 23.990 0.380 24.290 ;
    END
  END A2[7]
  PIN A3[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 5.630 0.380 5.930 ;
    END
  END A3[0]
  PIN A3[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 8.350 0.380 8.650 ;
    END
  END A3[1]
  PIN A3[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 11.070 0.380 11.370 ;
    END
  END A3[2]
  PIN A3[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 13.790 0.380 14.090 ;
    END
  END A3[3]
  PIN A3[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 16.510 0.380 16.810 ;
    END
  END A3[4]
  PIN A3[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 19.230 0.380 19.530 ;
    END
  END A3[5]
  PIN A3[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 21.950 0.380 22.250 ;
    END
  END A3[6]
  PIN A3[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 24.670 0.380 24.970 ;
    END
  END A3[7]
  PIN Y[0]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 40.560 3.590 40.940 3.890 ;
    END
  END Y[0]
  PIN Y[1]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 40.560 6.310 40.940 6.610 ;
    END
  END Y[1]
  PIN Y[2]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 40.560 9.030 40.940 9.330 ;
    END
  END Y[2]
  PIN Y[3]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 40.560 11.750 40.940 12.050 ;
    END
  END Y[3]
  PIN Y[4]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 40.560 14.470 40.940 14.770 ;
    END
  END Y[4]
  PIN Y[5]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 40.560 17.190 40.940 17.490 ;
    END
  END Y[5]
  PIN Y[6]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 40.560 19.910 40.940 20.210 ;
    END
  END Y[6]
  PIN Y[7]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 40.560 22.630 40.940 22.930 ;
    END
  END Y[7]
  PIN S[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 4.760 0.000 4.900 0.410 ;
    END
  END S[0]
  PIN S[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 8.900 0.000 9.040 0.410 ;
    END
  END S[1]
  PIN SH[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 18.560 0.000 18.700 0.410 ;
    END
  END SH[0]
  PIN SH[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 23.160 0.000 23.300 0.410 ;
    END
  END SH[1]
  PIN SH[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.760 0.000 27.900 0.410 ;
    END
  END SH[2]
  PIN OE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 33.280 0.000 33.420 0.410 ;
    END
  END OE_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.990 40.940 3.470 ;
        RECT 0.000 8.430 40.940 8.910 ;
        RECT 0.000 13.870 40.940 14.350 ;
        RECT 0.000 19.310 40.940 19.790 ;
        RECT 0.000 24.750 40.940 25.230 ;
      LAYER met4 ;
        RECT 29.790 0.240 31.390 25.260 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.270 40.940 0.750 ;
        RECT 0.000 5.710 40.940 6.190 ;
        RECT 0.000 11.150 40.940 11.630 ;
        RECT 0.000 16.590 40.940 17.070 ;
        RECT 0.000 22.030 40.940 22.510 ;
      LAYER met4 ;
        RECT 9.320 0.240 10.920 25.260 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 0.000 0.270 40.940 25.230 ;
      LAYER met1 ;
        RECT 0.000 0.750 40.940 2.990 ;
        RECT 0.000 3.470 40.940 5.710 ;
        RECT 0.000 6.190 40.940 8.430 ;
        RECT 0.000 8.910 40.940 11.150 ;
        RECT 0.000 11.630 40.940 13.870 ;
        RECT 0.000 14.350 40.940 16.590 ;
        RECT 0.000 17.070 40.940 19.310 ;
        RECT 0.000 19.790 40.940 22.030 ;
        RECT 0.000 22.510 40.940 24.750 ;
      LAYER met2 ;
        RECT 2.620 3.555 3.360 3.925 ;
        RECT 3.080 6.275 3.820 6.645 ;
        RECT 3.080 8.995 3.820 9.365 ;
        RECT 3.080 11.715 3.820 12.085 ;
        RECT 3.080 14.435 3.820 14.805 ;
        RECT 3.080 17.155 3.820 17.525 ;
        RECT 3.080 19.875 3.820 20.245 ;
        RECT 3.080 22.595 3.820 22.965 ;
        RECT 3.090 4.600 3.350 5.260 ;
        RECT 3.090 6.980 3.350 7.640 ;
        RECT 3.090 10.040 3.350 10.700 ;
        RECT 3.090 12.420 3.350 13.080 ;
        RECT 3.090 15.480 3.350 16.140 ;
        RECT 3.090 17.860 3.350 18.520 ;
        RECT 3.090 20.920 3.350 21.580 ;
        RECT 3.090 23.300 3.350 23.960 ;
        RECT 3.150 3.925 3.290 4.600 ;
        RECT 3.150 6.645 3.290 6.980 ;
        RECT 3.150 9.365 3.290 10.040 ;
        RECT 3.150 12.085 3.290 12.420 ;
        RECT 3.150 14.805 3.290 15.480 ;
        RECT 3.150 17.525 3.290 17.860 ;
        RECT 3.150 20.245 3.290 20.920 ;
        RECT 3.150 22.965 3.290 23.300 ;
        RECT 3.770 3.215 4.510 3.585 ;
        RECT 3.780 1.880 4.040 2.540 ;
        RECT 3.840 2.540 3.980 3.215 ;
        RECT 4.700 2.560 5.420 2.880 ;
        RECT 4.760 0.410 4.900 2.560 ;
        RECT 5.610 2.535 6.350 2.905 ;
        RECT 5.620 1.880 5.880 2.535 ;
        RECT 6.070 3.215 6.810 3.585 ;
        RECT 6.080 6.980 6.340 7.640 ;
        RECT 6.080 9.700 6.340 10.360 ;
        RECT 6.080 12.420 6.340 13.080 ;
        RECT 6.080 15.140 6.340 15.800 ;
        RECT 6.080 17.860 6.340 18.520 ;
        RECT 6.080 20.580 6.340 21.240 ;
        RECT 6.140 3.585 6.280 6.980 ;
        RECT 6.140 7.640 6.280 9.700 ;
        RECT 6.140 10.360 6.280 12.420 ;
        RECT 6.140 13.080 6.280 15.140 ;
        RECT 6.140 15.800 6.280 17.860 ;
        RECT 6.140 18.520 6.280 20.580 ;
        RECT 6.990 4.235 7.730 4.605 ;
        RECT 6.990 6.955 7.730 7.325 ;
        RECT 6.990 9.675 7.730 10.045 ;
        RECT 6.990 12.395 7.730 12.765 ;
        RECT 6.990 15.115 7.730 15.485 ;
        RECT 6.990 17.835 7.730 18.205 ;
        RECT 6.990 20.555 7.730 20.925 ;
        RECT 6.990 23.275 7.730 23.645 ;
        RECT 7.460 4.605 7.720 4.920 ;
        RECT 7.460 7.325 7.720 7.640 ;
        RECT 7.460 10.045 7.720 10.360 ;
        RECT 7.460 12.765 7.720 13.080 ;
        RECT 7.460 15.485 7.720 15.800 ;
        RECT 7.460 18.205 7.720 18.520 ;
        RECT 7.460 20.925 7.720 21.240 ;
        RECT 7.460 23.645 7.720 23.960 ;
        RECT 7.910 3.215 8.650 3.585 ;
        RECT 7.910 4.915 8.190 5.285 ;
        RECT 7.910 7.635 8.650 8.005 ;
        RECT 7.910 10.355 8.190 10.725 ;
        RECT 7.910 13.075 8.650 13.445 ;
        RECT 7.910 15.795 8.190 16.165 ;
        RECT 7.910 18.515 8.650 18.885 ;
        RECT 7.910 21.235 8.190 21.605 ;
        RECT 7.910 23.955 8.650 24.325 ;
        RECT 7.920 1.880 8.180 2.540 ;
        RECT 7.920 4.260 8.180 4.915 ;
        RECT 7.920 6.980 8.180 7.635 ;
        RECT 7.920 9.700 8.180 10.355 ;
        RECT 7.920 12.420 8.180 13.075 ;
        RECT 7.920 15.140 8.180 15.795 ;
        RECT 7.920 17.860 8.180 18.515 ;
        RECT 7.920 20.580 8.180 21.235 ;
        RECT 7.920 23.300 8.180 23.955 ;
        RECT 7.980 2.540 8.120 3.215 ;
        RECT 8.140 5.595 8.880 5.965 ;
        RECT 8.140 11.035 8.880 11.405 ;
        RECT 8.140 16.475 8.880 16.845 ;
        RECT 8.140 21.915 8.880 22.285 ;
        RECT 8.600 4.235 8.880 5.285 ;
        RECT 8.600 9.675 8.880 10.725 ;
        RECT 8.600 15.115 8.880 16.165 ;
        RECT 8.600 20.555 8.880 21.605 ;
        RECT 8.670 5.285 8.810 5.595 ;
        RECT 8.670 10.725 8.810 11.035 ;
        RECT 8.670 16.165 8.810 16.475 ;
        RECT 8.670 21.605 8.810 21.915 ;
        RECT 8.840 2.560 9.560 2.880 ;
        RECT 8.900 0.410 9.040 2.560 ;
        RECT 9.300 4.940 9.560 5.600 ;
        RECT 9.300 6.640 9.560 7.300 ;
        RECT 9.300 10.380 9.560 11.040 ;
        RECT 9.300 12.080 9.560 12.740 ;
        RECT 9.300 15.820 9.560 16.480 ;
        RECT 9.300 17.520 9.560 18.180 ;
        RECT 9.300 21.260 9.560 21.920 ;
        RECT 9.300 22.960 9.560 23.620 ;
        RECT 9.360 5.600 9.500 6.640 ;
        RECT 9.360 11.040 9.500 12.080 ;
        RECT 9.360 16.480 9.500 17.520 ;
        RECT 9.360 21.920 9.500 22.960 ;
        RECT 9.735 0.370 10.505 0.650 ;
        RECT 9.735 5.810 10.505 6.090 ;
        RECT 9.735 11.250 10.505 11.530 ;
        RECT 9.735 16.690 10.505 16.970 ;
        RECT 9.735 22.130 10.505 22.410 ;
        RECT 10.670 2.535 11.410 2.905 ;
        RECT 10.680 4.260 10.940 4.920 ;
        RECT 10.680 6.980 10.940 7.640 ;
        RECT 10.680 9.360 10.940 10.020 ;
        RECT 10.680 12.420 10.940 13.080 ;
        RECT 10.680 14.800 10.940 15.460 ;
        RECT 10.680 17.860 10.940 18.520 ;
        RECT 10.680 20.240 10.940 20.900 ;
        RECT 10.680 23.300 10.940 23.960 ;
        RECT 10.740 2.905 10.880 4.260 ;
        RECT 10.740 4.920 10.880 6.980 ;
        RECT 10.740 7.640 10.880 9.360 ;
        RECT 10.740 10.020 10.880 12.420 ;
        RECT 10.740 13.080 10.880 14.800 ;
        RECT 10.740 15.460 10.880 17.860 ;
        RECT 10.740 18.520 10.880 20.240 ;
        RECT 10.740 20.900 10.880 23.300 ;
        RECT 12.050 4.915 12.790 5.285 ;
        RECT 12.050 8.315 12.790 8.685 ;
        RECT 12.050 10.355 12.790 10.725 ;
        RECT 12.050 13.755 12.790 14.125 ;
        RECT 12.050 15.795 12.790 16.165 ;
        RECT 12.050 19.195 12.790 19.565 ;
        RECT 12.050 21.235 12.790 21.605 ;
        RECT 12.050 24.635 12.790 25.005 ;
        RECT 12.060 4.600 12.320 4.915 ;
        RECT 12.060 6.980 12.320 7.640 ;
        RECT 12.060 10.040 12.320 10.355 ;
        RECT 12.060 12.420 12.320 13.080 ;
        RECT 12.060 15.480 12.320 15.795 ;
        RECT 12.060 17.860 12.320 18.520 ;
        RECT 12.060 20.920 12.320 21.235 ;
        RECT 12.060 23.300 12.320 23.960 ;
        RECT 12.120 7.640 12.260 8.315 ;
        RECT 12.120 13.080 12.260 13.755 ;
        RECT 12.120 18.520 12.260 19.195 ;
        RECT 12.120 23.960 12.260 24.635 ;
        RECT 13.200 4.575 13.940 4.945 ;
        RECT 13.200 7.635 13.940 8.005 ;
        RECT 13.200 10.015 13.940 10.385 ;
        RECT 13.200 13.075 13.940 13.445 ;
        RECT 13.200 15.455 13.940 15.825 ;
        RECT 13.200 18.515 13.940 18.885 ;
        RECT 13.200 20.895 13.940 21.265 ;
        RECT 13.200 22.255 13.940 22.625 ;
        RECT 13.210 4.260 13.470 4.575 ;
        RECT 13.210 7.320 13.470 7.635 ;
        RECT 13.210 9.700 13.470 10.015 ;
        RECT 13.210 12.760 13.470 13.075 ;
        RECT 13.210 15.140 13.470 15.455 ;
        RECT 13.210 18.200 13.470 18.515 ;
        RECT 13.210 20.580 13.470 20.895 ;
        RECT 13.210 23.300 13.470 23.960 ;
        RECT 13.270 22.625 13.410 23.300 ;
        RECT 15.050 0.860 15.310 1.520 ;
        RECT 15.050 4.600 15.310 4.920 ;
        RECT 15.050 6.980 15.310 7.300 ;
        RECT 15.050 10.040 15.310 10.360 ;
        RECT 15.050 12.420 15.310 12.740 ;
        RECT 15.050 15.480 15.310 15.800 ;
        RECT 15.050 17.860 15.310 18.180 ;
        RECT 15.050 20.920 15.310 21.240 ;
        RECT 15.050 23.300 15.310 23.620 ;
        RECT 15.110 1.520 15.250 4.600 ;
        RECT 15.110 4.920 15.250 6.980 ;
        RECT 15.110 7.300 15.250 10.040 ;
        RECT 15.110 10.360 15.250 12.420 ;
        RECT 15.110 12.740 15.250 15.480 ;
        RECT 15.110 15.800 15.250 17.860 ;
        RECT 15.110 18.180 15.250 20.920 ;
        RECT 15.110 21.240 15.250 23.300 ;
        RECT 15.500 3.215 16.240 3.585 ;
        RECT 15.510 4.260 15.770 4.920 ;
        RECT 15.510 6.980 15.770 7.640 ;
        RECT 15.510 9.700 15.770 10.360 ;
        RECT 15.510 12.420 15.770 13.080 ;
        RECT 15.510 15.140 15.770 15.800 ;
        RECT 15.510 17.860 15.770 18.520 ;
        RECT 15.510 20.580 15.770 21.240 ;
        RECT 15.510 23.300 15.770 23.960 ;
        RECT 15.570 3.585 15.710 4.260 ;
        RECT 15.570 4.920 15.710 6.980 ;
        RECT 15.570 7.640 15.710 9.700 ;
        RECT 15.570 10.360 15.710 12.420 ;
        RECT 15.570 13.080 15.710 15.140 ;
        RECT 15.570 15.800 15.710 17.860 ;
        RECT 15.570 18.520 15.710 20.580 ;
        RECT 15.570 21.240 15.710 23.300 ;
        RECT 16.190 7.635 16.930 8.005 ;
        RECT 16.190 10.015 16.930 10.385 ;
        RECT 16.190 13.075 16.930 13.445 ;
        RECT 16.190 15.455 16.930 15.825 ;
        RECT 16.190 18.515 16.930 18.885 ;
        RECT 16.190 20.895 16.930 21.265 ;
        RECT 16.650 4.575 17.390 4.945 ;
        RECT 16.660 6.300 16.920 6.960 ;
        RECT 16.660 9.020 16.920 9.680 ;
        RECT 16.660 11.740 16.920 12.400 ;
        RECT 16.660 14.460 16.920 15.120 ;
        RECT 16.660 17.180 16.920 17.840 ;
        RECT 16.660 19.900 16.920 20.560 ;
        RECT 16.660 22.620 16.920 23.280 ;
        RECT 16.720 4.945 16.860 6.300 ;
        RECT 16.720 8.005 16.860 9.020 ;
        RECT 16.720 10.385 16.860 11.740 ;
        RECT 16.720 13.445 16.860 14.460 ;
        RECT 16.720 15.825 16.860 17.180 ;
        RECT 16.720 18.885 16.860 19.900 ;
        RECT 16.720 21.265 16.860 22.620 ;
        RECT 17.110 22.255 17.390 23.305 ;
        RECT 17.120 5.280 17.380 5.600 ;
        RECT 17.180 5.600 17.320 22.255 ;
        RECT 17.580 1.880 17.840 2.540 ;
        RECT 17.580 4.260 17.840 4.580 ;
        RECT 17.580 7.320 17.840 7.640 ;
        RECT 17.580 9.700 17.840 10.020 ;
        RECT 17.580 12.760 17.840 13.080 ;
        RECT 17.580 15.140 17.840 15.460 ;
        RECT 17.580 18.200 17.840 18.520 ;
        RECT 17.580 20.580 17.840 20.900 ;
        RECT 17.580 23.640 17.840 23.960 ;
        RECT 17.640 2.540 17.780 4.260 ;
        RECT 17.640 4.580 17.780 7.320 ;
        RECT 17.640 7.640 17.780 9.700 ;
        RECT 17.640 10.020 17.780 12.760 ;
        RECT 17.640 13.080 17.780 15.140 ;
        RECT 17.640 15.460 17.780 18.200 ;
        RECT 17.640 18.520 17.780 20.580 ;
        RECT 17.640 20.900 17.780 23.640 ;
        RECT 18.040 1.880 18.300 2.540 ;
        RECT 18.040 4.600 18.300 4.920 ;
        RECT 18.040 6.980 18.300 7.300 ;
        RECT 18.040 10.040 18.300 10.360 ;
        RECT 18.040 12.420 18.300 12.740 ;
        RECT 18.040 15.480 18.300 15.800 ;
        RECT 18.040 17.860 18.300 18.180 ;
        RECT 18.040 20.920 18.300 21.240 ;
        RECT 18.040 23.300 18.300 23.620 ;
        RECT 18.100 2.540 18.240 4.600 ;
        RECT 18.100 4.920 18.240 6.980 ;
        RECT 18.100 7.300 18.240 10.040 ;
        RECT 18.100 10.360 18.240 12.420 ;
        RECT 18.100 12.740 18.240 15.480 ;
        RECT 18.100 15.800 18.240 17.860 ;
        RECT 18.100 18.180 18.240 20.920 ;
        RECT 18.100 21.240 18.240 23.300 ;
        RECT 18.500 2.560 19.220 2.880 ;
        RECT 18.560 0.410 18.700 2.560 ;
        RECT 18.720 4.575 19.460 4.945 ;
        RECT 18.720 7.635 19.000 8.685 ;
        RECT 18.720 10.015 19.000 11.065 ;
        RECT 18.720 13.075 19.000 14.125 ;
        RECT 18.720 15.455 19.000 16.505 ;
        RECT 18.720 18.515 19.000 19.565 ;
        RECT 18.720 20.215 19.000 21.265 ;
        RECT 18.720 22.255 19.000 22.620 ;
        RECT 18.720 22.620 19.450 22.940 ;
        RECT 18.720 22.940 19.000 23.305 ;
        RECT 18.730 5.280 18.990 5.600 ;
        RECT 18.730 6.300 18.990 6.620 ;
        RECT 18.730 11.740 18.990 12.060 ;
        RECT 18.730 17.180 18.990 17.500 ;
        RECT 18.730 21.600 18.990 21.920 ;
        RECT 18.790 4.945 18.930 5.280 ;
        RECT 18.790 6.620 18.930 7.635 ;
        RECT 18.790 12.060 18.930 13.075 ;
        RECT 18.790 17.500 18.930 18.515 ;
        RECT 18.790 21.265 18.930 21.600 ;
        RECT 19.180 5.255 19.920 5.625 ;
        RECT 19.180 21.575 19.460 21.945 ;
        RECT 19.250 5.625 19.390 21.575 ;
        RECT 19.640 11.035 19.920 12.085 ;
        RECT 19.640 22.595 20.380 22.965 ;
        RECT 19.650 22.965 19.910 23.280 ;
        RECT 19.710 12.085 19.850 22.595 ;
        RECT 20.100 10.355 20.380 11.405 ;
        RECT 20.100 14.095 20.380 15.145 ;
        RECT 20.110 6.300 20.370 6.620 ;
        RECT 20.110 11.740 20.370 12.060 ;
        RECT 20.110 17.180 20.370 17.500 ;
        RECT 20.170 6.620 20.310 10.355 ;
        RECT 20.170 12.060 20.310 14.095 ;
        RECT 20.170 15.145 20.310 17.180 ;
        RECT 20.560 6.275 20.840 6.645 ;
        RECT 20.560 11.715 20.840 12.765 ;
        RECT 20.560 17.155 21.300 17.525 ;
        RECT 20.570 4.940 20.830 5.600 ;
        RECT 20.570 9.020 20.830 9.680 ;
        RECT 20.570 10.380 20.830 11.040 ;
        RECT 20.570 14.460 20.830 15.120 ;
        RECT 20.570 15.820 20.830 16.480 ;
        RECT 20.570 19.900 20.830 20.560 ;
        RECT 20.630 5.600 20.770 6.275 ;
        RECT 20.630 6.645 20.770 9.020 ;
        RECT 20.630 11.040 20.770 11.715 ;
        RECT 20.630 12.765 20.770 14.460 ;
        RECT 20.630 16.480 20.770 17.155 ;
        RECT 20.630 17.525 20.770 19.900 ;
        RECT 21.020 6.955 21.300 8.005 ;
        RECT 21.020 17.835 21.300 18.885 ;
        RECT 21.030 6.640 21.290 6.955 ;
        RECT 21.030 11.740 21.290 12.400 ;
        RECT 21.030 22.620 21.290 23.280 ;
        RECT 21.090 8.005 21.230 11.740 ;
        RECT 21.090 18.885 21.230 22.620 ;
        RECT 21.250 5.255 21.990 5.625 ;
        RECT 21.260 4.940 21.520 5.255 ;
        RECT 21.720 6.980 21.980 7.640 ;
        RECT 21.720 10.040 21.980 10.700 ;
        RECT 21.720 12.420 21.980 13.080 ;
        RECT 21.720 15.480 21.980 16.140 ;
        RECT 21.720 17.860 21.980 18.520 ;
        RECT 21.720 20.920 21.980 21.580 ;
        RECT 21.720 23.300 21.980 23.960 ;
        RECT 21.780 7.640 21.920 10.040 ;
        RECT 21.780 10.700 21.920 12.420 ;
        RECT 21.780 13.080 21.920 15.480 ;
        RECT 21.780 16.140 21.920 17.860 ;
        RECT 21.780 18.520 21.920 20.920 ;
        RECT 21.780 21.580 21.920 23.300 ;
        RECT 22.180 1.880 22.440 2.540 ;
        RECT 22.180 4.260 22.440 4.580 ;
        RECT 22.180 7.320 22.440 7.640 ;
        RECT 22.180 9.700 22.440 10.020 ;
        RECT 22.180 12.760 22.440 13.080 ;
        RECT 22.180 15.140 22.440 15.460 ;
        RECT 22.180 18.200 22.440 18.520 ;
        RECT 22.180 20.580 22.440 20.900 ;
        RECT 22.180 23.640 22.440 23.960 ;
        RECT 22.240 2.540 22.380 4.260 ;
        RECT 22.240 4.580 22.380 7.320 ;
        RECT 22.240 7.640 22.380 9.700 ;
        RECT 22.240 10.020 22.380 12.760 ;
        RECT 22.240 13.080 22.380 15.140 ;
        RECT 22.240 15.460 22.380 18.200 ;
        RECT 22.240 18.520 22.380 20.580 ;
        RECT 22.240 20.900 22.380 23.640 ;
        RECT 22.640 1.880 22.900 2.540 ;
        RECT 22.640 4.600 22.900 4.920 ;
        RECT 22.640 6.980 22.900 7.300 ;
        RECT 22.700 2.540 22.840 4.600 ;
        RECT 22.700 4.920 22.840 6.980 ;
        RECT 22.860 9.335 23.600 9.705 ;
        RECT 22.860 19.875 23.600 20.245 ;
        RECT 22.930 9.705 23.070 19.875 ;
        RECT 23.100 2.560 23.820 2.880 ;
        RECT 23.160 0.410 23.300 2.560 ;
        RECT 23.320 5.595 24.050 5.600 ;
        RECT 23.320 5.600 23.600 6.645 ;
        RECT 23.320 11.715 23.600 12.765 ;
        RECT 23.320 14.095 24.060 14.465 ;
        RECT 23.320 16.475 24.050 16.480 ;
        RECT 23.320 16.480 23.600 17.525 ;
        RECT 23.320 17.835 24.060 18.205 ;
        RECT 23.320 21.575 24.060 21.945 ;
        RECT 23.320 22.595 24.060 22.965 ;
        RECT 23.330 5.280 24.050 5.595 ;
        RECT 23.330 10.720 24.050 11.040 ;
        RECT 23.330 16.160 24.050 16.475 ;
        RECT 23.390 11.040 23.530 11.715 ;
        RECT 23.780 6.955 24.520 7.325 ;
        RECT 23.790 6.300 24.050 6.620 ;
        RECT 23.790 11.740 24.050 12.060 ;
        RECT 23.790 17.180 24.050 17.500 ;
        RECT 23.850 6.620 23.990 6.955 ;
        RECT 23.850 12.060 23.990 14.095 ;
        RECT 23.850 17.500 23.990 17.835 ;
        RECT 24.010 19.875 24.290 20.925 ;
        RECT 24.020 20.925 24.280 21.240 ;
        RECT 24.240 4.575 24.520 5.625 ;
        RECT 24.240 6.275 24.520 6.645 ;
        RECT 24.240 10.015 24.520 11.065 ;
        RECT 24.240 11.715 24.520 12.765 ;
        RECT 24.250 12.765 24.510 13.420 ;
        RECT 24.310 13.420 24.450 19.310 ;
        RECT 24.310 19.310 24.680 19.450 ;
        RECT 24.470 22.595 24.750 23.645 ;
        RECT 24.540 19.450 24.680 22.595 ;
        RECT 24.700 15.455 24.980 16.505 ;
        RECT 24.700 17.155 24.980 18.205 ;
        RECT 24.710 5.280 25.430 5.600 ;
        RECT 24.770 5.600 24.910 15.455 ;
        RECT 25.160 8.655 25.440 9.705 ;
        RECT 25.160 10.015 25.900 10.385 ;
        RECT 25.160 10.695 25.900 11.065 ;
        RECT 25.160 22.595 25.440 23.645 ;
        RECT 25.170 19.900 25.430 20.560 ;
        RECT 25.170 23.645 25.430 23.960 ;
        RECT 25.230 11.065 25.370 19.900 ;
        RECT 25.630 7.660 25.890 8.320 ;
        RECT 25.630 13.100 25.890 13.760 ;
        RECT 25.630 22.620 25.890 22.940 ;
        RECT 25.690 8.320 25.830 10.015 ;
        RECT 25.690 13.760 25.830 22.620 ;
        RECT 25.850 2.195 26.590 2.565 ;
        RECT 26.080 22.595 26.360 23.645 ;
        RECT 26.090 15.480 26.350 16.140 ;
        RECT 26.090 17.860 26.350 18.520 ;
        RECT 26.090 20.920 26.350 21.580 ;
        RECT 26.150 12.510 26.580 13.080 ;
        RECT 26.150 13.080 26.290 15.480 ;
        RECT 26.150 16.140 26.290 17.860 ;
        RECT 26.150 18.520 26.290 20.920 ;
        RECT 26.320 4.600 26.580 5.260 ;
        RECT 26.320 6.980 26.580 7.640 ;
        RECT 26.320 10.040 26.580 10.700 ;
        RECT 26.320 12.420 26.580 12.510 ;
        RECT 26.380 2.565 26.520 4.600 ;
        RECT 26.380 5.260 26.520 6.980 ;
        RECT 26.380 7.640 26.520 10.040 ;
        RECT 26.380 10.700 26.520 12.420 ;
        RECT 26.540 13.755 26.820 14.805 ;
        RECT 26.540 15.455 26.820 15.825 ;
        RECT 26.550 17.180 26.810 17.500 ;
        RECT 26.610 15.825 26.750 17.180 ;
        RECT 26.780 1.880 27.040 2.540 ;
        RECT 26.780 4.260 27.210 4.580 ;
        RECT 26.780 18.200 27.040 18.520 ;
        RECT 26.780 20.580 27.040 20.900 ;
        RECT 26.780 23.640 27.040 23.960 ;
        RECT 26.840 2.540 26.980 2.990 ;
        RECT 26.840 2.990 27.210 4.260 ;
        RECT 26.840 18.520 26.980 20.580 ;
        RECT 26.840 20.900 26.980 23.640 ;
        RECT 27.000 6.955 27.280 8.005 ;
        RECT 27.000 9.335 27.280 10.385 ;
        RECT 27.000 17.155 27.280 17.525 ;
        RECT 27.070 4.580 27.210 6.955 ;
        RECT 27.070 10.385 27.210 17.155 ;
        RECT 27.230 1.515 27.510 2.565 ;
        RECT 27.240 20.920 27.500 21.240 ;
        RECT 27.240 23.300 27.500 23.620 ;
        RECT 27.300 21.240 27.440 23.300 ;
        RECT 27.530 8.430 27.900 9.700 ;
        RECT 27.530 9.700 27.960 10.360 ;
        RECT 27.530 10.360 27.670 12.420 ;
        RECT 27.530 12.420 27.960 13.080 ;
        RECT 27.530 13.080 27.900 15.140 ;
        RECT 27.530 15.140 27.960 15.800 ;
        RECT 27.530 15.800 27.670 17.860 ;
        RECT 27.530 17.860 27.960 18.090 ;
        RECT 27.690 6.955 28.430 7.325 ;
        RECT 27.700 2.560 28.420 2.880 ;
        RECT 27.700 7.325 27.960 7.640 ;
        RECT 27.700 18.090 27.960 18.520 ;
        RECT 27.760 0.410 27.900 2.560 ;
        RECT 27.760 7.640 27.900 8.430 ;
        RECT 27.920 5.255 28.660 5.625 ;
        RECT 27.920 6.275 28.660 6.645 ;
        RECT 27.920 10.695 28.200 11.065 ;
        RECT 27.920 11.715 28.200 12.085 ;
        RECT 27.920 16.135 28.200 17.185 ;
        RECT 27.920 19.875 28.660 20.245 ;
        RECT 27.920 22.595 28.660 22.965 ;
        RECT 27.930 21.600 28.650 21.920 ;
        RECT 27.990 20.245 28.130 21.600 ;
        RECT 28.380 9.335 28.660 10.385 ;
        RECT 28.390 17.180 28.650 17.500 ;
        RECT 28.450 10.385 28.590 17.180 ;
        RECT 28.840 6.275 29.120 7.325 ;
        RECT 28.840 15.455 29.580 15.825 ;
        RECT 28.910 7.325 29.050 15.455 ;
        RECT 29.300 5.255 30.040 5.625 ;
        RECT 29.300 13.755 29.580 14.805 ;
        RECT 29.370 5.625 29.510 13.755 ;
        RECT 30.205 3.090 30.975 3.370 ;
        RECT 30.205 8.530 30.975 8.810 ;
        RECT 30.205 13.970 30.975 14.250 ;
        RECT 30.205 19.410 30.975 19.690 ;
        RECT 30.205 24.850 30.975 25.130 ;
        RECT 32.060 3.895 32.800 4.265 ;
        RECT 32.060 7.635 32.800 8.005 ;
        RECT 32.060 9.335 32.800 9.705 ;
        RECT 32.060 13.075 32.800 13.445 ;
        RECT 32.060 14.775 32.800 15.145 ;
        RECT 32.060 18.515 32.800 18.885 ;
        RECT 32.060 20.215 32.800 20.585 ;
        RECT 32.060 23.955 32.800 24.325 ;
        RECT 32.070 3.580 32.330 3.895 ;
        RECT 32.070 8.005 32.330 8.320 ;
        RECT 32.070 9.020 32.330 9.335 ;
        RECT 32.070 13.445 32.330 13.760 ;
        RECT 32.070 14.460 32.330 14.775 ;
        RECT 32.070 18.885 32.330 19.200 ;
        RECT 32.070 19.900 32.330 20.215 ;
        RECT 32.070 24.325 32.330 24.640 ;
        RECT 32.760 4.600 33.020 4.920 ;
        RECT 32.760 5.280 33.020 5.600 ;
        RECT 32.760 6.300 33.020 6.620 ;
        RECT 32.760 6.980 33.020 7.300 ;
        RECT 32.760 10.040 33.020 10.360 ;
        RECT 32.760 10.720 33.020 11.040 ;
        RECT 32.760 11.740 33.020 12.060 ;
        RECT 32.760 12.420 33.020 12.740 ;
        RECT 32.760 15.480 33.020 15.800 ;
        RECT 32.760 16.160 33.020 16.480 ;
        RECT 32.760 17.180 33.020 17.500 ;
        RECT 32.760 17.860 33.020 18.180 ;
        RECT 32.760 20.920 33.020 21.240 ;
        RECT 32.760 21.600 33.020 21.920 ;
        RECT 32.760 22.620 33.020 22.940 ;
        RECT 32.760 23.300 33.020 23.620 ;
        RECT 32.820 4.920 32.960 5.280 ;
        RECT 32.820 6.620 32.960 6.980 ;
        RECT 32.820 10.360 32.960 10.720 ;
        RECT 32.820 12.060 32.960 12.420 ;
        RECT 32.820 15.800 32.960 16.160 ;
        RECT 32.820 17.500 32.960 17.860 ;
        RECT 32.820 21.240 32.960 21.600 ;
        RECT 32.820 22.940 32.960 23.300 ;
        RECT 33.220 2.220 33.480 2.880 ;
        RECT 33.280 0.410 33.420 2.220 ;
        RECT 33.450 4.940 33.880 5.600 ;
        RECT 33.450 6.640 33.710 7.300 ;
        RECT 33.450 10.040 33.710 10.700 ;
        RECT 33.450 12.080 33.710 12.740 ;
        RECT 33.450 15.480 33.710 16.140 ;
        RECT 33.450 17.520 33.710 18.180 ;
        RECT 33.450 20.920 33.710 21.580 ;
        RECT 33.450 22.960 33.710 23.620 ;
        RECT 33.510 5.600 33.880 6.530 ;
        RECT 33.510 6.530 33.710 6.640 ;
        RECT 33.510 7.300 33.650 10.040 ;
        RECT 33.510 10.700 33.650 12.080 ;
        RECT 33.510 12.740 33.650 15.480 ;
        RECT 33.510 16.140 33.650 17.520 ;
        RECT 33.510 18.180 33.650 20.920 ;
        RECT 33.510 21.580 33.650 22.960 ;
        RECT 33.680 1.880 33.940 2.540 ;
        RECT 33.740 2.540 33.880 4.940 ;
        RECT 35.050 3.895 35.790 4.265 ;
        RECT 35.050 7.635 35.790 8.005 ;
        RECT 35.050 9.335 35.790 9.705 ;
        RECT 35.050 13.075 35.790 13.445 ;
        RECT 35.050 14.775 35.790 15.145 ;
        RECT 35.050 18.515 35.790 18.885 ;
        RECT 35.050 20.215 35.790 20.585 ;
        RECT 35.050 23.955 35.790 24.325 ;
        RECT 35.060 4.265 35.320 4.920 ;
        RECT 35.060 7.320 35.320 7.635 ;
        RECT 35.060 9.705 35.320 10.360 ;
        RECT 35.060 12.760 35.320 13.075 ;
        RECT 35.060 15.145 35.320 15.800 ;
        RECT 35.060 18.200 35.320 18.515 ;
        RECT 35.060 20.585 35.320 21.240 ;
        RECT 35.060 23.640 35.320 23.955 ;
        RECT 35.970 3.555 36.710 3.925 ;
        RECT 35.970 6.275 36.710 6.645 ;
        RECT 35.970 8.995 36.710 9.365 ;
        RECT 35.970 11.715 36.710 12.085 ;
        RECT 35.970 14.435 36.710 14.805 ;
        RECT 35.970 17.155 36.710 17.525 ;
        RECT 35.970 19.875 36.710 20.245 ;
        RECT 35.970 22.595 36.710 22.965 ;
        RECT 35.980 4.260 36.240 4.920 ;
        RECT 35.980 7.320 36.240 7.980 ;
        RECT 35.980 9.700 36.240 10.360 ;
        RECT 35.980 12.760 36.240 13.420 ;
        RECT 35.980 15.140 36.240 15.800 ;
        RECT 35.980 18.200 36.240 18.860 ;
        RECT 35.980 20.580 36.240 21.240 ;
        RECT 35.980 23.640 36.240 24.300 ;
        RECT 36.040 3.925 36.180 4.260 ;
        RECT 36.040 6.645 36.180 7.320 ;
        RECT 36.040 9.365 36.180 9.700 ;
        RECT 36.040 12.085 36.180 12.760 ;
        RECT 36.040 14.805 36.180 15.140 ;
        RECT 36.040 17.525 36.180 18.200 ;
        RECT 36.040 20.245 36.180 20.580 ;
        RECT 36.040 22.965 36.180 23.640 ;
      LAYER met3 ;
        RECT 0.380 3.590 3.385 3.890 ;
        RECT 0.380 4.270 7.755 4.570 ;
        RECT 0.380 4.950 8.215 5.250 ;
        RECT 0.380 5.630 8.905 5.930 ;
        RECT 0.380 6.310 3.845 6.610 ;
        RECT 0.380 6.990 7.755 7.290 ;
        RECT 0.380 7.670 8.675 7.970 ;
        RECT 0.380 8.350 12.815 8.650 ;
        RECT 0.380 9.030 3.845 9.330 ;
        RECT 0.380 9.710 7.755 10.010 ;
        RECT 0.380 10.390 8.215 10.690 ;
        RECT 0.380 11.070 8.905 11.370 ;
        RECT 0.380 11.750 3.845 12.050 ;
        RECT 0.380 12.430 7.755 12.730 ;
        RECT 0.380 13.110 8.675 13.410 ;
        RECT 0.380 13.790 12.815 14.090 ;
        RECT 0.380 14.470 3.845 14.770 ;
        RECT 0.380 15.150 7.755 15.450 ;
        RECT 0.380 15.830 8.215 16.130 ;
        RECT 0.380 16.510 8.905 16.810 ;
        RECT 0.380 17.190 3.845 17.490 ;
        RECT 0.380 17.870 7.755 18.170 ;
        RECT 0.380 18.550 8.675 18.850 ;
        RECT 0.380 19.230 12.815 19.530 ;
        RECT 0.380 19.910 3.845 20.210 ;
        RECT 0.380 20.590 7.755 20.890 ;
        RECT 0.380 21.270 8.215 21.570 ;
        RECT 0.380 21.950 8.905 22.250 ;
        RECT 0.380 22.630 3.845 22.930 ;
        RECT 0.380 23.310 7.755 23.610 ;
        RECT 0.380 23.990 8.675 24.290 ;
        RECT 0.380 24.670 12.815 24.970 ;
        RECT 2.595 3.575 3.385 3.590 ;
        RECT 2.595 3.890 3.385 3.905 ;
        RECT 3.055 6.295 3.845 6.310 ;
        RECT 3.055 6.610 3.845 6.625 ;
        RECT 3.055 9.015 3.845 9.030 ;
        RECT 3.055 9.330 3.845 9.345 ;
        RECT 3.055 11.735 3.845 11.750 ;
        RECT 3.055 12.050 3.845 12.065 ;
        RECT 3.055 14.455 3.845 14.470 ;
        RECT 3.055 14.770 3.845 14.785 ;
        RECT 3.055 17.175 3.845 17.190 ;
        RECT 3.055 17.490 3.845 17.505 ;
        RECT 3.055 19.895 3.845 19.910 ;
        RECT 3.055 20.210 3.845 20.225 ;
        RECT 3.055 22.615 3.845 22.630 ;
        RECT 3.055 22.930 3.845 22.945 ;
        RECT 3.745 3.235 4.535 3.250 ;
        RECT 3.745 3.250 6.835 3.550 ;
        RECT 3.745 3.550 4.535 3.565 ;
        RECT 5.585 2.555 6.375 2.570 ;
        RECT 5.585 2.570 11.435 2.870 ;
        RECT 5.585 2.870 6.375 2.885 ;
        RECT 6.045 3.235 6.835 3.250 ;
        RECT 6.045 3.550 6.835 3.565 ;
        RECT 6.965 4.255 7.755 4.270 ;
        RECT 6.965 4.570 7.755 4.585 ;
        RECT 6.965 6.975 7.755 6.990 ;
        RECT 6.965 7.290 7.755 7.305 ;
        RECT 6.965 9.695 7.755 9.710 ;
        RECT 6.965 10.010 7.755 10.025 ;
        RECT 6.965 12.415 7.755 12.430 ;
        RECT 6.965 12.730 7.755 12.745 ;
        RECT 6.965 15.135 7.755 15.150 ;
        RECT 6.965 15.450 7.755 15.465 ;
        RECT 6.965 17.855 7.755 17.870 ;
        RECT 6.965 18.170 7.755 18.185 ;
        RECT 6.965 20.575 7.755 20.590 ;
        RECT 6.965 20.890 7.755 20.905 ;
        RECT 6.965 23.295 7.755 23.310 ;
        RECT 6.965 23.610 7.755 23.625 ;
        RECT 7.885 3.235 8.675 3.250 ;
        RECT 7.885 3.250 16.265 3.550 ;
        RECT 7.885 3.550 8.675 3.565 ;
        RECT 7.885 4.935 8.215 4.950 ;
        RECT 7.885 5.250 8.215 5.265 ;
        RECT 7.885 7.655 8.675 7.670 ;
        RECT 7.885 7.970 8.675 7.985 ;
        RECT 7.885 10.375 8.215 10.390 ;
        RECT 7.885 10.690 8.215 10.705 ;
        RECT 7.885 13.095 8.675 13.110 ;
        RECT 7.885 13.410 8.675 13.425 ;
        RECT 7.885 15.815 8.215 15.830 ;
        RECT 7.885 16.130 8.215 16.145 ;
        RECT 7.885 18.535 8.675 18.550 ;
        RECT 7.885 18.850 8.675 18.865 ;
        RECT 7.885 21.255 8.215 21.270 ;
        RECT 7.885 21.570 8.215 21.585 ;
        RECT 7.885 23.975 8.675 23.990 ;
        RECT 7.885 24.290 8.675 24.305 ;
        RECT 8.115 5.615 8.905 5.630 ;
        RECT 8.115 5.930 8.905 5.945 ;
        RECT 8.115 11.055 8.905 11.070 ;
        RECT 8.115 11.370 8.905 11.385 ;
        RECT 8.115 16.495 8.905 16.510 ;
        RECT 8.115 16.810 8.905 16.825 ;
        RECT 8.115 21.935 8.905 21.950 ;
        RECT 8.115 22.250 8.905 22.265 ;
        RECT 8.575 4.255 8.905 4.950 ;
        RECT 8.575 4.950 12.815 5.250 ;
        RECT 8.575 5.250 8.905 5.265 ;
        RECT 8.575 9.695 8.905 10.390 ;
        RECT 8.575 10.390 12.815 10.690 ;
        RECT 8.575 10.690 8.905 10.705 ;
        RECT 8.575 15.135 8.905 15.830 ;
        RECT 8.575 15.830 12.815 16.130 ;
        RECT 8.575 16.130 8.905 16.145 ;
        RECT 8.575 20.575 8.905 21.270 ;
        RECT 8.575 21.270 12.815 21.570 ;
        RECT 8.575 21.570 8.905 21.585 ;
        RECT 9.730 0.345 10.510 0.675 ;
        RECT 9.730 5.785 10.510 6.115 ;
        RECT 9.730 11.225 10.510 11.555 ;
        RECT 9.730 16.665 10.510 16.995 ;
        RECT 9.730 22.105 10.510 22.435 ;
        RECT 10.645 2.555 11.435 2.570 ;
        RECT 10.645 2.870 11.435 2.885 ;
        RECT 12.025 4.935 12.815 4.950 ;
        RECT 12.025 5.250 12.815 5.265 ;
        RECT 12.025 8.335 12.815 8.350 ;
        RECT 12.025 8.650 12.815 8.665 ;
        RECT 12.025 10.375 12.815 10.390 ;
        RECT 12.025 10.690 12.815 10.705 ;
        RECT 12.025 13.775 12.815 13.790 ;
        RECT 12.025 14.090 12.815 14.105 ;
        RECT 12.025 15.815 12.815 15.830 ;
        RECT 12.025 16.130 12.815 16.145 ;
        RECT 12.025 19.215 12.815 19.230 ;
        RECT 12.025 19.530 12.815 19.545 ;
        RECT 12.025 21.255 12.815 21.270 ;
        RECT 12.025 21.570 12.815 21.585 ;
        RECT 12.025 24.655 12.815 24.670 ;
        RECT 12.025 24.970 12.815 24.985 ;
        RECT 13.175 4.595 13.965 4.610 ;
        RECT 13.175 4.610 19.485 4.910 ;
        RECT 13.175 4.910 13.965 4.925 ;
        RECT 13.175 7.655 13.965 7.670 ;
        RECT 13.175 7.670 19.025 7.970 ;
        RECT 13.175 7.970 13.965 7.985 ;
        RECT 13.175 10.035 13.965 10.050 ;
        RECT 13.175 10.050 19.025 10.350 ;
        RECT 13.175 10.350 13.965 10.365 ;
        RECT 13.175 13.095 13.965 13.110 ;
        RECT 13.175 13.110 19.025 13.410 ;
        RECT 13.175 13.410 13.965 13.425 ;
        RECT 13.175 15.475 13.965 15.490 ;
        RECT 13.175 15.490 19.025 15.790 ;
        RECT 13.175 15.790 13.965 15.805 ;
        RECT 13.175 18.535 13.965 18.550 ;
        RECT 13.175 18.550 19.025 18.850 ;
        RECT 13.175 18.850 13.965 18.865 ;
        RECT 13.175 20.915 13.965 20.930 ;
        RECT 13.175 20.930 19.025 21.230 ;
        RECT 13.175 21.230 13.965 21.245 ;
        RECT 13.175 22.275 13.965 22.290 ;
        RECT 13.175 22.290 19.025 22.590 ;
        RECT 13.175 22.590 13.965 22.605 ;
        RECT 15.475 3.235 16.265 3.250 ;
        RECT 15.475 3.550 16.265 3.565 ;
        RECT 16.165 7.655 16.955 7.670 ;
        RECT 16.165 7.970 16.955 7.985 ;
        RECT 16.165 10.035 16.955 10.050 ;
        RECT 16.165 10.350 16.955 10.365 ;
        RECT 16.165 13.095 16.955 13.110 ;
        RECT 16.165 13.410 16.955 13.425 ;
        RECT 16.165 15.475 16.955 15.490 ;
        RECT 16.165 15.790 16.955 15.805 ;
        RECT 16.165 18.535 16.955 18.550 ;
        RECT 16.165 18.850 16.955 18.865 ;
        RECT 16.165 20.915 16.955 20.930 ;
        RECT 16.165 21.230 16.955 21.245 ;
        RECT 16.625 4.595 17.415 4.610 ;
        RECT 16.625 4.910 17.415 4.925 ;
        RECT 17.085 22.275 17.415 22.290 ;
        RECT 17.085 22.590 17.415 23.285 ;
        RECT 18.695 4.595 19.485 4.610 ;
        RECT 18.695 4.910 19.485 4.925 ;
        RECT 18.695 7.655 19.025 7.670 ;
        RECT 18.695 7.970 19.025 8.665 ;
        RECT 18.695 10.035 19.025 10.050 ;
        RECT 18.695 10.350 19.025 11.045 ;
        RECT 18.695 13.095 19.025 13.110 ;
        RECT 18.695 13.410 19.025 14.105 ;
        RECT 18.695 15.475 19.025 15.490 ;
        RECT 18.695 15.790 19.025 16.485 ;
        RECT 18.695 18.535 19.025 18.550 ;
        RECT 18.695 18.850 19.025 19.545 ;
        RECT 18.695 20.235 19.025 20.930 ;
        RECT 18.695 21.230 19.025 21.245 ;
        RECT 18.695 22.275 19.025 22.290 ;
        RECT 18.695 22.590 19.025 23.285 ;
        RECT 19.155 5.275 19.945 5.290 ;
        RECT 19.155 5.290 22.015 5.590 ;
        RECT 19.155 5.590 19.945 5.605 ;
        RECT 19.155 21.595 19.485 21.610 ;
        RECT 19.155 21.610 24.085 21.910 ;
        RECT 19.155 21.910 19.485 21.925 ;
        RECT 19.615 11.055 20.405 11.385 ;
        RECT 19.615 11.385 19.945 12.065 ;
        RECT 19.615 22.615 20.405 22.630 ;
        RECT 19.615 22.630 24.085 22.930 ;
        RECT 19.615 22.930 20.405 22.945 ;
        RECT 20.075 10.375 20.405 11.055 ;
        RECT 20.075 14.115 20.405 14.130 ;
        RECT 20.075 14.130 24.085 14.430 ;
        RECT 20.075 14.430 20.405 15.125 ;
        RECT 20.535 6.295 20.865 6.310 ;
        RECT 20.535 6.310 23.625 6.610 ;
        RECT 20.535 6.610 20.865 6.625 ;
        RECT 20.535 11.735 20.865 11.750 ;
        RECT 20.535 11.750 23.625 12.050 ;
        RECT 20.535 12.050 20.865 12.745 ;
        RECT 20.535 17.175 21.325 17.190 ;
        RECT 20.535 17.190 23.625 17.490 ;
        RECT 20.535 17.490 21.325 17.505 ;
        RECT 20.995 6.975 21.325 6.990 ;
        RECT 20.995 6.990 24.545 7.290 ;
        RECT 20.995 7.290 21.325 7.985 ;
        RECT 20.995 17.855 21.325 17.870 ;
        RECT 20.995 17.870 24.085 18.170 ;
        RECT 20.995 18.170 21.325 18.865 ;
        RECT 21.225 5.275 22.015 5.290 ;
        RECT 21.225 5.590 22.015 5.605 ;
        RECT 22.835 9.355 23.625 9.370 ;
        RECT 22.835 9.370 25.465 9.670 ;
        RECT 22.835 9.670 23.625 9.685 ;
        RECT 22.835 19.895 23.625 19.910 ;
        RECT 22.835 19.910 28.685 20.210 ;
        RECT 22.835 20.210 23.625 20.225 ;
        RECT 23.295 5.615 23.625 6.310 ;
        RECT 23.295 6.610 23.625 6.625 ;
        RECT 23.295 11.735 23.625 11.750 ;
        RECT 23.295 12.050 23.625 12.745 ;
        RECT 23.295 14.115 24.085 14.130 ;
        RECT 23.295 14.430 24.085 14.445 ;
        RECT 23.295 16.495 23.625 17.190 ;
        RECT 23.295 17.490 23.625 17.505 ;
        RECT 23.295 17.855 24.085 17.870 ;
        RECT 23.295 18.170 24.085 18.185 ;
        RECT 23.295 21.595 24.085 21.610 ;
        RECT 23.295 21.910 24.085 21.925 ;
        RECT 23.295 22.615 24.085 22.630 ;
        RECT 23.295 22.930 24.085 22.945 ;
        RECT 23.755 6.975 24.545 6.990 ;
        RECT 23.755 7.290 24.545 7.305 ;
        RECT 23.985 19.895 24.315 19.910 ;
        RECT 23.985 20.210 24.315 20.905 ;
        RECT 24.215 4.595 24.545 5.290 ;
        RECT 24.215 5.290 30.065 5.590 ;
        RECT 24.215 5.590 24.545 5.605 ;
        RECT 24.215 6.295 24.545 6.310 ;
        RECT 24.215 6.310 29.145 6.610 ;
        RECT 24.215 6.610 24.545 6.625 ;
        RECT 24.215 10.035 24.545 10.730 ;
        RECT 24.215 10.730 28.225 11.030 ;
        RECT 24.215 11.030 24.545 11.045 ;
        RECT 24.215 11.735 24.545 11.750 ;
        RECT 24.215 11.750 28.225 12.050 ;
        RECT 24.215 12.050 24.545 12.745 ;
        RECT 24.445 22.615 24.775 22.630 ;
        RECT 24.445 22.630 25.465 22.930 ;
        RECT 24.445 22.930 24.775 23.625 ;
        RECT 24.675 15.475 25.005 16.170 ;
        RECT 24.675 16.170 28.225 16.470 ;
        RECT 24.675 16.470 25.005 16.485 ;
        RECT 24.675 17.175 25.005 17.190 ;
        RECT 24.675 17.190 27.305 17.490 ;
        RECT 24.675 17.490 25.005 18.185 ;
        RECT 25.135 8.675 25.465 9.370 ;
        RECT 25.135 9.670 25.465 9.685 ;
        RECT 25.135 10.035 25.925 10.050 ;
        RECT 25.135 10.050 28.685 10.350 ;
        RECT 25.135 10.350 25.925 10.365 ;
        RECT 25.135 10.715 25.925 10.730 ;
        RECT 25.135 11.030 25.925 11.045 ;
        RECT 25.135 22.615 25.465 22.630 ;
        RECT 25.135 22.930 25.465 23.625 ;
        RECT 25.825 2.215 26.615 2.230 ;
        RECT 25.825 2.230 27.535 2.530 ;
        RECT 25.825 2.530 26.615 2.545 ;
        RECT 26.055 22.615 26.385 22.630 ;
        RECT 26.055 22.630 28.685 22.930 ;
        RECT 26.055 22.930 26.385 23.625 ;
        RECT 26.515 13.775 26.845 14.470 ;
        RECT 26.515 14.470 29.605 14.770 ;
        RECT 26.515 14.770 26.845 14.785 ;
        RECT 26.515 15.475 26.845 15.490 ;
        RECT 26.515 15.490 29.605 15.790 ;
        RECT 26.515 15.790 26.845 15.805 ;
        RECT 26.975 6.975 27.305 6.990 ;
        RECT 26.975 6.990 28.455 7.290 ;
        RECT 26.975 7.290 27.305 7.985 ;
        RECT 26.975 9.355 27.305 10.050 ;
        RECT 26.975 10.350 27.305 10.365 ;
        RECT 26.975 17.175 27.305 17.190 ;
        RECT 26.975 17.490 27.305 17.505 ;
        RECT 27.205 1.535 27.535 2.230 ;
        RECT 27.205 2.530 27.535 2.545 ;
        RECT 27.665 6.975 28.455 6.990 ;
        RECT 27.665 7.290 28.455 7.305 ;
        RECT 27.895 5.275 28.685 5.290 ;
        RECT 27.895 5.590 28.685 5.605 ;
        RECT 27.895 6.295 29.145 6.310 ;
        RECT 27.895 6.610 29.145 6.625 ;
        RECT 27.895 10.715 28.225 10.730 ;
        RECT 27.895 11.030 28.225 11.045 ;
        RECT 27.895 11.735 28.225 11.750 ;
        RECT 27.895 12.050 28.225 12.065 ;
        RECT 27.895 16.155 28.225 16.170 ;
        RECT 27.895 16.470 28.225 17.165 ;
        RECT 27.895 19.895 28.685 19.910 ;
        RECT 27.895 20.210 28.685 20.225 ;
        RECT 27.895 22.615 28.685 22.630 ;
        RECT 27.895 22.930 28.685 22.945 ;
        RECT 28.355 9.355 28.685 10.050 ;
        RECT 28.355 10.350 28.685 10.365 ;
        RECT 28.815 6.625 29.145 7.305 ;
        RECT 28.815 15.475 29.605 15.490 ;
        RECT 28.815 15.790 29.605 15.805 ;
        RECT 29.275 5.275 30.065 5.290 ;
        RECT 29.275 5.590 30.065 5.605 ;
        RECT 29.275 13.775 29.605 14.470 ;
        RECT 29.275 14.770 29.605 14.785 ;
        RECT 30.200 3.065 30.980 3.395 ;
        RECT 30.200 8.505 30.980 8.835 ;
        RECT 30.200 13.945 30.980 14.275 ;
        RECT 30.200 19.385 30.980 19.715 ;
        RECT 30.200 24.825 30.980 25.155 ;
        RECT 32.035 3.915 32.825 3.930 ;
        RECT 32.035 3.930 36.735 4.230 ;
        RECT 32.035 4.230 32.825 4.245 ;
        RECT 32.035 7.655 32.825 7.670 ;
        RECT 32.035 7.670 35.815 7.970 ;
        RECT 32.035 7.970 32.825 7.985 ;
        RECT 32.035 9.355 32.825 9.370 ;
        RECT 32.035 9.370 36.735 9.670 ;
        RECT 32.035 9.670 32.825 9.685 ;
        RECT 32.035 13.095 32.825 13.110 ;
        RECT 32.035 13.110 35.815 13.410 ;
        RECT 32.035 13.410 32.825 13.425 ;
        RECT 32.035 14.795 32.825 14.810 ;
        RECT 32.035 14.810 36.735 15.110 ;
        RECT 32.035 15.110 32.825 15.125 ;
        RECT 32.035 18.535 32.825 18.550 ;
        RECT 32.035 18.550 35.815 18.850 ;
        RECT 32.035 18.850 32.825 18.865 ;
        RECT 32.035 20.235 32.825 20.250 ;
        RECT 32.035 20.250 36.735 20.550 ;
        RECT 32.035 20.550 32.825 20.565 ;
        RECT 32.035 23.975 32.825 23.990 ;
        RECT 32.035 23.990 35.815 24.290 ;
        RECT 32.035 24.290 32.825 24.305 ;
        RECT 35.025 3.575 36.735 3.590 ;
        RECT 35.025 3.590 40.560 3.890 ;
        RECT 35.025 3.890 36.735 3.930 ;
        RECT 35.025 4.230 36.735 4.245 ;
        RECT 35.025 7.655 35.815 7.670 ;
        RECT 35.025 7.970 35.815 7.985 ;
        RECT 35.025 9.015 36.735 9.030 ;
        RECT 35.025 9.030 40.560 9.330 ;
        RECT 35.025 9.330 36.735 9.370 ;
        RECT 35.025 9.670 36.735 9.685 ;
        RECT 35.025 13.095 35.815 13.110 ;
        RECT 35.025 13.410 35.815 13.425 ;
        RECT 35.025 14.455 36.735 14.470 ;
        RECT 35.025 14.470 40.560 14.770 ;
        RECT 35.025 14.770 36.735 14.810 ;
        RECT 35.025 15.110 36.735 15.125 ;
        RECT 35.025 18.535 35.815 18.550 ;
        RECT 35.025 18.850 35.815 18.865 ;
        RECT 35.025 19.895 36.735 19.910 ;
        RECT 35.025 19.910 40.560 20.210 ;
        RECT 35.025 20.210 36.735 20.250 ;
        RECT 35.025 20.550 36.735 20.565 ;
        RECT 35.025 23.975 35.815 23.990 ;
        RECT 35.025 24.290 35.815 24.305 ;
        RECT 35.945 6.295 36.735 6.310 ;
        RECT 35.945 6.310 40.560 6.610 ;
        RECT 35.945 6.610 36.735 6.625 ;
        RECT 35.945 11.735 36.735 11.750 ;
        RECT 35.945 11.750 40.560 12.050 ;
        RECT 35.945 12.050 36.735 12.065 ;
        RECT 35.945 17.175 36.735 17.190 ;
        RECT 35.945 17.190 40.560 17.490 ;
        RECT 35.945 17.490 36.735 17.505 ;
        RECT 35.945 22.615 36.735 22.630 ;
        RECT 35.945 22.630 40.560 22.930 ;
        RECT 35.945 22.930 36.735 22.945 ;
  END
END rotlay_dp8_sd

END LIBRARY
