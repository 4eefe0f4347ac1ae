VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rotlay_dp8_sd
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN rotlay_dp8_sd 0.000 0.000 ;
  SIZE 45.540 BY 25.500 ;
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
        RECT 45.160 3.590 45.540 3.890 ;
    END
  END Y[0]
  PIN Y[1]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 45.160 6.310 45.540 6.610 ;
    END
  END Y[1]
  PIN Y[2]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 45.160 9.030 45.540 9.330 ;
    END
  END Y[2]
  PIN Y[3]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 45.160 11.750 45.540 12.050 ;
    END
  END Y[3]
  PIN Y[4]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 45.160 14.470 45.540 14.770 ;
    END
  END Y[4]
  PIN Y[5]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 45.160 17.190 45.540 17.490 ;
    END
  END Y[5]
  PIN Y[6]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 45.160 19.910 45.540 20.210 ;
    END
  END Y[6]
  PIN Y[7]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 45.160 22.630 45.540 22.930 ;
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
        RECT 9.360 0.000 9.500 0.410 ;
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
        RECT 30.520 0.000 30.660 0.410 ;
    END
  END SH[2]
  PIN OE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 35.120 0.000 35.260 0.410 ;
    END
  END OE_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.990 45.540 3.470 ;
        RECT 0.000 8.430 45.540 8.910 ;
        RECT 0.000 13.870 45.540 14.350 ;
        RECT 0.000 19.310 45.540 19.790 ;
        RECT 0.000 24.750 45.540 25.230 ;
      LAYER met4 ;
        RECT 33.240 0.240 34.840 25.260 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.270 45.540 0.750 ;
        RECT 0.000 5.710 45.540 6.190 ;
        RECT 0.000 11.150 45.540 11.630 ;
        RECT 0.000 16.590 45.540 17.070 ;
        RECT 0.000 22.030 45.540 22.510 ;
      LAYER met4 ;
        RECT 10.470 0.240 12.070 25.260 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 0.000 0.270 45.540 25.230 ;
      LAYER met1 ;
        RECT 0.000 0.750 45.540 2.990 ;
        RECT 0.000 3.470 45.540 5.710 ;
        RECT 0.000 6.190 45.540 8.430 ;
        RECT 0.000 8.910 45.540 11.150 ;
        RECT 0.000 11.630 45.540 13.870 ;
        RECT 0.000 14.350 45.540 16.590 ;
        RECT 0.000 17.070 45.540 19.310 ;
        RECT 0.000 19.790 45.540 22.030 ;
        RECT 0.000 22.510 45.540 24.750 ;
      LAYER met2 ;
        RECT 1.930 3.555 2.670 3.925 ;
        RECT 1.930 6.275 2.670 6.645 ;
        RECT 1.930 8.995 2.670 9.365 ;
        RECT 1.930 11.715 2.670 12.085 ;
        RECT 1.930 14.435 2.670 14.805 ;
        RECT 1.930 17.155 2.670 17.525 ;
        RECT 1.930 19.875 2.670 20.245 ;
        RECT 1.930 22.595 2.670 22.965 ;
        RECT 1.940 3.925 2.200 4.240 ;
        RECT 1.940 6.645 2.200 6.960 ;
        RECT 1.940 9.365 2.200 9.680 ;
        RECT 1.940 12.085 2.200 12.400 ;
        RECT 1.940 14.805 2.200 15.120 ;
        RECT 1.940 17.525 2.200 17.840 ;
        RECT 1.940 20.245 2.200 20.560 ;
        RECT 1.940 22.965 2.200 23.280 ;
        RECT 3.090 1.880 3.350 2.540 ;
        RECT 3.090 3.580 3.350 4.240 ;
        RECT 3.090 7.660 3.350 8.320 ;
        RECT 3.090 9.020 3.350 9.680 ;
        RECT 3.090 13.100 3.350 13.760 ;
        RECT 3.090 14.460 3.350 15.120 ;
        RECT 3.090 18.540 3.350 19.200 ;
        RECT 3.090 19.900 3.350 20.560 ;
        RECT 3.090 23.980 3.350 24.640 ;
        RECT 3.150 2.540 3.290 3.580 ;
        RECT 3.150 4.240 3.290 7.660 ;
        RECT 3.150 8.320 3.290 9.020 ;
        RECT 3.150 9.680 3.290 13.100 ;
        RECT 3.150 13.760 3.290 14.460 ;
        RECT 3.150 15.120 3.290 18.540 ;
        RECT 3.150 19.200 3.290 19.900 ;
        RECT 3.150 20.560 3.290 23.980 ;
        RECT 4.460 6.955 5.200 7.325 ;
        RECT 4.460 12.395 5.200 12.765 ;
        RECT 4.460 17.835 5.200 18.205 ;
        RECT 4.460 23.275 5.200 23.645 ;
        RECT 4.470 6.300 5.190 6.620 ;
        RECT 4.470 11.740 5.190 12.060 ;
        RECT 4.470 17.180 5.190 17.500 ;
        RECT 4.470 22.620 5.190 22.940 ;
        RECT 4.530 6.620 4.670 6.955 ;
        RECT 4.530 12.060 4.670 12.395 ;
        RECT 4.530 17.500 4.670 17.835 ;
        RECT 4.530 22.940 4.670 23.275 ;
        RECT 4.690 4.235 5.430 4.605 ;
        RECT 4.690 9.675 5.430 10.045 ;
        RECT 4.690 15.115 5.430 15.485 ;
        RECT 4.690 20.555 5.430 20.925 ;
        RECT 4.700 2.560 5.420 2.880 ;
        RECT 4.760 0.410 4.900 2.560 ;
        RECT 5.610 4.915 6.350 5.285 ;
        RECT 5.610 7.635 6.350 8.005 ;
        RECT 5.610 10.355 6.350 10.725 ;
        RECT 5.610 13.075 6.350 13.445 ;
        RECT 5.610 15.795 6.350 16.165 ;
        RECT 5.610 18.515 6.350 18.885 ;
        RECT 5.610 21.235 6.350 21.605 ;
        RECT 5.610 23.955 6.350 24.325 ;
        RECT 5.620 5.285 6.340 5.600 ;
        RECT 5.620 8.005 6.340 8.320 ;
        RECT 5.620 10.725 6.340 11.040 ;
        RECT 5.620 13.445 6.340 13.760 ;
        RECT 5.620 16.165 6.340 16.480 ;
        RECT 5.620 18.885 6.340 19.200 ;
        RECT 5.620 21.605 6.340 21.920 ;
        RECT 5.620 24.325 6.340 24.640 ;
        RECT 7.230 4.600 7.950 4.920 ;
        RECT 7.230 6.980 7.950 7.300 ;
        RECT 7.230 12.420 7.950 12.740 ;
        RECT 7.230 17.860 7.950 18.180 ;
        RECT 7.230 23.300 7.950 23.620 ;
        RECT 7.690 0.860 7.950 1.180 ;
        RECT 7.690 10.040 8.410 10.360 ;
        RECT 7.690 15.480 8.410 15.800 ;
        RECT 7.690 20.920 8.410 21.240 ;
        RECT 7.750 1.180 7.890 4.600 ;
        RECT 7.750 4.920 7.890 6.980 ;
        RECT 7.750 7.300 7.890 10.040 ;
        RECT 7.750 10.360 7.890 12.420 ;
        RECT 7.750 12.740 7.890 15.480 ;
        RECT 7.750 15.800 7.890 17.860 ;
        RECT 7.750 18.180 7.890 20.920 ;
        RECT 7.750 21.240 7.890 23.300 ;
        RECT 8.140 4.915 8.420 5.965 ;
        RECT 8.140 11.035 8.880 11.405 ;
        RECT 8.140 16.475 8.880 16.845 ;
        RECT 8.140 21.915 8.880 22.285 ;
        RECT 8.150 10.720 8.410 11.035 ;
        RECT 8.150 16.160 8.410 16.475 ;
        RECT 8.150 21.600 8.410 21.915 ;
        RECT 8.370 8.315 9.110 8.685 ;
        RECT 8.370 13.755 9.110 14.125 ;
        RECT 8.370 19.195 9.110 19.565 ;
        RECT 8.370 24.635 9.110 25.005 ;
        RECT 8.380 7.320 8.640 7.980 ;
        RECT 8.380 12.760 8.640 13.420 ;
        RECT 8.380 18.200 8.640 18.860 ;
        RECT 8.380 23.640 8.640 24.300 ;
        RECT 8.440 7.980 8.580 8.315 ;
        RECT 8.440 13.420 8.580 13.755 ;
        RECT 8.440 18.860 8.580 19.195 ;
        RECT 8.440 24.300 8.580 24.635 ;
        RECT 8.600 6.615 9.340 6.985 ;
        RECT 8.610 1.880 8.870 2.540 ;
        RECT 8.670 2.540 8.810 6.615 ;
        RECT 9.300 2.560 9.560 2.880 ;
        RECT 9.360 0.410 9.500 2.560 ;
        RECT 9.760 0.860 10.480 1.180 ;
        RECT 9.760 4.260 10.020 4.920 ;
        RECT 9.760 7.320 10.020 7.980 ;
        RECT 9.760 9.700 10.020 10.360 ;
        RECT 9.760 12.760 10.020 13.420 ;
        RECT 9.760 15.140 10.020 15.800 ;
        RECT 9.760 18.200 10.020 18.860 ;
        RECT 9.760 20.580 10.020 21.240 ;
        RECT 9.760 23.640 10.020 24.300 ;
        RECT 9.820 1.180 9.960 4.260 ;
        RECT 9.820 4.920 9.960 7.320 ;
        RECT 9.820 7.980 9.960 9.700 ;
        RECT 9.820 10.360 9.960 12.760 ;
        RECT 9.820 13.420 9.960 15.140 ;
        RECT 9.820 15.800 9.960 18.200 ;
        RECT 9.820 18.860 9.960 20.580 ;
        RECT 9.820 21.240 9.960 23.640 ;
        RECT 10.220 4.940 10.480 5.600 ;
        RECT 10.220 6.300 10.480 6.960 ;
        RECT 10.220 10.380 10.480 11.040 ;
        RECT 10.220 11.740 10.480 12.400 ;
        RECT 10.220 15.820 10.480 16.480 ;
        RECT 10.220 17.180 10.480 17.840 ;
        RECT 10.220 21.260 10.480 21.920 ;
        RECT 10.220 22.620 10.480 23.280 ;
        RECT 10.280 5.600 10.420 6.300 ;
        RECT 10.280 11.040 10.420 11.740 ;
        RECT 10.280 16.480 10.420 17.180 ;
        RECT 10.280 21.920 10.420 22.620 ;
        RECT 10.885 0.370 11.655 0.650 ;
        RECT 10.885 5.810 11.655 6.090 ;
        RECT 10.885 11.250 11.655 11.530 ;
        RECT 10.885 16.690 11.655 16.970 ;
        RECT 10.885 22.130 11.655 22.410 ;
        RECT 11.590 6.615 12.330 6.985 ;
        RECT 11.600 6.985 11.860 7.640 ;
        RECT 11.600 9.700 11.860 10.360 ;
        RECT 11.600 12.420 11.860 13.080 ;
        RECT 11.600 15.140 11.860 15.800 ;
        RECT 11.600 17.860 11.860 18.520 ;
        RECT 11.600 20.580 11.860 21.240 ;
        RECT 11.660 7.640 11.800 9.700 ;
        RECT 11.660 13.080 11.800 15.140 ;
        RECT 11.660 18.520 11.800 20.580 ;
        RECT 12.970 12.735 13.710 13.105 ;
        RECT 13.440 10.720 14.160 11.040 ;
        RECT 13.500 11.040 13.640 12.735 ;
        RECT 13.660 15.115 14.400 15.485 ;
        RECT 14.120 21.575 14.860 21.945 ;
        RECT 14.130 11.740 14.390 12.060 ;
        RECT 14.190 12.060 14.330 15.115 ;
        RECT 14.590 6.300 14.850 6.960 ;
        RECT 14.590 10.720 15.310 11.040 ;
        RECT 14.590 13.100 14.850 13.760 ;
        RECT 14.590 16.160 14.850 16.480 ;
        RECT 14.650 6.960 14.790 10.720 ;
        RECT 14.650 11.040 14.790 13.100 ;
        RECT 14.650 13.760 14.790 16.160 ;
        RECT 15.050 15.480 15.310 16.140 ;
        RECT 15.050 18.540 15.310 19.200 ;
        RECT 15.050 19.900 15.310 20.560 ;
        RECT 15.050 22.620 15.310 23.280 ;
        RECT 15.110 16.140 15.250 18.540 ;
        RECT 15.110 19.200 15.250 19.900 ;
        RECT 15.110 20.560 15.250 22.620 ;
        RECT 15.270 5.935 16.010 6.305 ;
        RECT 15.740 17.180 16.000 17.840 ;
        RECT 15.800 6.305 15.940 17.180 ;
        RECT 16.420 5.935 16.700 6.985 ;
        RECT 16.430 17.180 16.690 17.840 ;
        RECT 16.490 6.985 16.630 17.180 ;
        RECT 16.890 1.880 17.150 2.540 ;
        RECT 16.890 3.580 17.150 4.240 ;
        RECT 16.890 7.660 17.150 8.320 ;
        RECT 16.890 9.020 17.150 9.680 ;
        RECT 16.890 13.100 17.150 13.420 ;
        RECT 16.890 14.460 17.150 15.120 ;
        RECT 16.890 18.540 17.150 18.860 ;
        RECT 16.890 20.240 17.150 20.560 ;
        RECT 16.890 23.980 17.150 24.300 ;
        RECT 16.950 2.540 17.090 3.580 ;
        RECT 16.950 4.240 17.090 7.660 ;
        RECT 16.950 8.320 17.090 9.020 ;
        RECT 16.950 9.680 17.090 13.100 ;
        RECT 16.950 13.420 17.090 14.460 ;
        RECT 16.950 15.120 17.090 18.540 ;
        RECT 16.950 18.860 17.090 20.240 ;
        RECT 16.950 20.560 17.090 23.980 ;
        RECT 17.550 8.030 18.190 8.290 ;
        RECT 17.580 1.880 17.840 2.540 ;
        RECT 17.580 4.260 17.840 4.580 ;
        RECT 17.580 8.000 17.840 8.030 ;
        RECT 17.580 8.290 17.840 8.320 ;
        RECT 17.580 24.320 18.300 24.640 ;
        RECT 17.640 2.540 17.780 4.260 ;
        RECT 17.640 8.320 17.780 24.320 ;
        RECT 18.030 21.575 18.770 21.945 ;
        RECT 18.270 5.280 18.990 5.600 ;
        RECT 18.270 6.300 18.990 6.620 ;
        RECT 18.270 9.020 18.990 9.340 ;
        RECT 18.270 11.740 18.990 12.060 ;
        RECT 18.330 5.600 18.470 6.300 ;
        RECT 18.330 6.620 18.470 9.020 ;
        RECT 18.330 9.340 18.470 11.740 ;
        RECT 18.490 12.735 19.230 13.105 ;
        RECT 18.500 2.560 19.220 2.880 ;
        RECT 18.500 14.460 19.220 14.780 ;
        RECT 18.500 17.180 19.220 17.500 ;
        RECT 18.560 0.410 18.700 2.560 ;
        RECT 18.560 13.105 18.700 14.460 ;
        RECT 18.560 14.780 18.700 17.180 ;
        RECT 18.730 4.260 19.450 4.580 ;
        RECT 18.730 7.320 19.450 7.640 ;
        RECT 18.730 8.000 19.450 8.320 ;
        RECT 18.730 10.720 19.450 11.040 ;
        RECT 18.950 15.115 19.230 15.140 ;
        RECT 18.950 15.140 19.690 15.460 ;
        RECT 18.950 15.460 19.230 16.165 ;
        RECT 18.960 18.200 19.680 18.520 ;
        RECT 18.960 21.600 19.680 21.920 ;
        RECT 18.960 23.640 19.680 23.960 ;
        RECT 19.250 4.580 19.390 7.320 ;
        RECT 19.250 7.640 19.390 8.000 ;
        RECT 19.250 8.320 19.390 10.720 ;
        RECT 19.410 15.115 19.690 15.140 ;
        RECT 19.410 15.460 19.690 16.165 ;
        RECT 19.420 24.320 20.140 24.640 ;
        RECT 19.480 16.165 19.620 18.200 ;
        RECT 19.480 21.920 19.620 23.640 ;
        RECT 19.650 5.280 20.370 5.600 ;
        RECT 19.650 6.300 20.370 6.620 ;
        RECT 19.710 5.600 19.850 6.300 ;
        RECT 19.870 21.575 20.610 21.945 ;
        RECT 19.940 6.620 20.080 21.575 ;
        RECT 19.940 21.945 20.080 24.320 ;
        RECT 20.790 5.935 21.530 6.305 ;
        RECT 20.800 5.280 21.520 5.600 ;
        RECT 20.800 21.600 21.520 21.920 ;
        RECT 21.260 4.600 21.980 4.920 ;
        RECT 21.320 5.600 21.460 5.935 ;
        RECT 21.320 6.305 21.460 21.600 ;
        RECT 21.720 6.980 22.440 7.300 ;
        RECT 21.720 10.040 22.440 10.360 ;
        RECT 21.720 12.420 22.440 12.740 ;
        RECT 21.720 15.480 21.980 15.800 ;
        RECT 21.720 17.860 21.980 18.180 ;
        RECT 21.720 20.920 21.980 21.240 ;
        RECT 21.720 23.300 22.440 23.620 ;
        RECT 21.780 4.920 21.920 6.980 ;
        RECT 21.780 7.300 21.920 10.040 ;
        RECT 21.780 10.360 21.920 12.420 ;
        RECT 21.780 12.740 21.920 15.480 ;
        RECT 21.780 15.800 21.920 17.860 ;
        RECT 21.780 18.180 21.920 20.920 ;
        RECT 21.780 21.240 21.920 23.300 ;
        RECT 22.170 15.115 22.910 15.485 ;
        RECT 22.180 20.240 22.440 20.900 ;
        RECT 22.240 15.485 22.380 20.240 ;
        RECT 22.400 5.595 23.140 5.965 ;
        RECT 22.410 1.880 22.670 2.540 ;
        RECT 22.470 2.540 22.610 5.595 ;
        RECT 23.100 2.560 23.820 2.880 ;
        RECT 23.160 0.410 23.300 2.560 ;
        RECT 24.010 4.235 24.750 4.605 ;
        RECT 24.010 5.595 24.750 5.965 ;
        RECT 24.010 7.975 24.750 8.345 ;
        RECT 24.020 1.880 24.280 2.540 ;
        RECT 24.020 4.940 24.280 5.595 ;
        RECT 24.020 6.300 24.280 6.960 ;
        RECT 24.020 10.380 24.280 11.040 ;
        RECT 24.020 11.740 24.280 12.400 ;
        RECT 24.020 13.100 24.740 13.420 ;
        RECT 24.020 15.820 24.280 16.480 ;
        RECT 24.020 17.180 24.280 17.840 ;
        RECT 24.020 21.260 24.280 21.920 ;
        RECT 24.020 22.620 24.280 23.280 ;
        RECT 24.080 2.540 24.220 4.235 ;
        RECT 24.080 5.965 24.220 6.300 ;
        RECT 24.080 11.040 24.220 11.740 ;
        RECT 24.080 16.480 24.220 17.180 ;
        RECT 24.080 21.920 24.220 22.620 ;
        RECT 24.540 8.345 24.680 13.100 ;
        RECT 24.930 4.235 25.670 4.605 ;
        RECT 24.940 3.920 25.200 4.235 ;
        RECT 24.940 7.320 25.200 7.980 ;
        RECT 24.940 9.360 25.200 10.020 ;
        RECT 24.940 12.760 25.200 13.080 ;
        RECT 24.940 14.800 25.200 15.460 ;
        RECT 24.940 18.200 25.200 18.860 ;
        RECT 24.940 20.240 25.200 20.900 ;
        RECT 24.940 23.640 25.200 24.300 ;
        RECT 25.000 4.605 25.140 7.320 ;
        RECT 25.000 7.980 25.140 9.360 ;
        RECT 25.000 10.020 25.140 12.760 ;
        RECT 25.000 13.080 25.140 14.800 ;
        RECT 25.000 15.460 25.140 18.200 ;
        RECT 25.000 18.860 25.140 20.240 ;
        RECT 25.000 20.900 25.140 23.640 ;
        RECT 25.400 6.980 25.660 7.640 ;
        RECT 25.400 9.700 25.660 10.360 ;
        RECT 25.400 12.420 25.660 13.080 ;
        RECT 25.400 15.140 25.660 15.800 ;
        RECT 25.400 17.860 25.660 18.520 ;
        RECT 25.400 20.580 25.660 21.240 ;
        RECT 25.460 7.640 25.600 9.700 ;
        RECT 25.460 13.080 25.600 15.140 ;
        RECT 25.460 18.520 25.600 20.580 ;
        RECT 26.080 19.875 26.820 20.245 ;
        RECT 26.090 9.700 26.350 10.360 ;
        RECT 26.090 21.600 26.810 21.920 ;
        RECT 26.150 10.360 26.290 19.875 ;
        RECT 26.150 20.245 26.290 21.600 ;
        RECT 26.540 5.255 27.280 5.625 ;
        RECT 26.540 6.275 27.280 6.645 ;
        RECT 26.540 16.815 26.820 17.865 ;
        RECT 26.550 7.660 26.810 8.320 ;
        RECT 26.610 8.320 26.750 16.815 ;
        RECT 27.000 10.015 27.280 11.065 ;
        RECT 27.000 11.715 27.280 12.765 ;
        RECT 27.000 22.935 27.740 23.305 ;
        RECT 27.010 13.440 27.270 13.760 ;
        RECT 27.010 22.620 27.730 22.935 ;
        RECT 27.070 13.760 27.210 22.620 ;
        RECT 27.460 15.455 27.740 16.505 ;
        RECT 27.470 3.580 27.730 4.240 ;
        RECT 27.530 4.240 27.670 15.455 ;
        RECT 27.920 7.975 28.200 9.025 ;
        RECT 27.920 10.015 28.200 11.065 ;
        RECT 27.930 9.025 28.190 9.680 ;
        RECT 27.930 19.900 28.190 20.560 ;
        RECT 27.990 4.690 28.420 4.920 ;
        RECT 27.990 4.920 28.130 7.975 ;
        RECT 27.990 11.065 28.130 19.900 ;
        RECT 28.160 4.260 28.420 4.690 ;
        RECT 28.380 6.275 28.660 7.325 ;
        RECT 28.390 17.180 28.650 17.840 ;
        RECT 28.450 7.325 28.590 17.180 ;
        RECT 28.610 5.255 29.350 5.625 ;
        RECT 28.610 20.555 28.890 21.605 ;
        RECT 28.730 14.490 29.370 14.750 ;
        RECT 28.850 23.300 29.110 23.960 ;
        RECT 28.910 22.030 29.280 22.170 ;
        RECT 28.910 22.170 29.050 23.300 ;
        RECT 29.070 15.115 29.350 15.485 ;
        RECT 29.080 14.460 29.340 14.490 ;
        RECT 29.080 14.750 29.340 14.780 ;
        RECT 29.080 15.485 29.340 16.140 ;
        RECT 29.080 17.860 29.340 18.520 ;
        RECT 29.080 20.920 29.340 21.580 ;
        RECT 29.140 5.625 29.280 14.460 ;
        RECT 29.140 16.140 29.280 17.860 ;
        RECT 29.140 18.520 29.280 20.920 ;
        RECT 29.140 21.580 29.280 22.030 ;
        RECT 29.310 22.620 29.740 22.850 ;
        RECT 29.310 22.850 29.570 22.940 ;
        RECT 29.530 8.315 29.810 9.365 ;
        RECT 29.530 11.715 29.810 12.765 ;
        RECT 29.540 1.880 29.800 2.540 ;
        RECT 29.540 4.260 29.800 4.580 ;
        RECT 29.540 7.320 29.800 7.640 ;
        RECT 29.540 9.700 29.800 10.020 ;
        RECT 29.600 2.540 29.740 4.260 ;
        RECT 29.600 4.580 29.740 7.320 ;
        RECT 29.600 7.640 29.740 8.315 ;
        RECT 29.600 9.365 29.740 9.700 ;
        RECT 29.600 12.765 29.740 22.620 ;
        RECT 30.000 1.880 30.260 2.540 ;
        RECT 30.000 4.600 30.260 4.920 ;
        RECT 30.000 6.980 30.260 7.300 ;
        RECT 30.060 2.540 30.200 4.600 ;
        RECT 30.060 4.920 30.200 6.980 ;
        RECT 30.220 8.315 30.960 8.685 ;
        RECT 30.220 20.555 30.500 21.605 ;
        RECT 30.290 8.685 30.430 12.420 ;
        RECT 30.290 12.420 30.720 13.080 ;
        RECT 30.290 13.080 30.660 15.140 ;
        RECT 30.290 15.140 30.720 15.800 ;
        RECT 30.290 15.800 30.430 17.860 ;
        RECT 30.290 17.860 30.720 18.520 ;
        RECT 30.290 18.520 30.430 20.555 ;
        RECT 30.290 21.605 30.430 23.640 ;
        RECT 30.290 23.640 30.720 23.870 ;
        RECT 30.460 2.560 30.720 2.880 ;
        RECT 30.460 23.870 30.720 23.960 ;
        RECT 30.520 0.410 30.660 2.560 ;
        RECT 30.680 4.575 30.960 5.625 ;
        RECT 30.680 6.275 30.960 7.325 ;
        RECT 30.680 10.015 30.960 11.065 ;
        RECT 30.680 11.715 30.960 12.085 ;
        RECT 30.680 16.135 31.420 16.505 ;
        RECT 30.680 16.815 31.420 17.185 ;
        RECT 30.680 19.875 31.420 20.245 ;
        RECT 30.680 22.935 31.420 23.305 ;
        RECT 30.690 17.185 31.410 17.500 ;
        RECT 30.690 21.600 31.410 21.920 ;
        RECT 30.690 22.620 31.410 22.935 ;
        RECT 30.750 20.245 30.890 21.600 ;
        RECT 31.140 15.115 31.880 15.485 ;
        RECT 31.150 1.880 31.410 2.540 ;
        RECT 31.210 2.540 31.350 15.115 ;
        RECT 33.655 3.090 34.425 3.370 ;
        RECT 33.655 8.530 34.425 8.810 ;
        RECT 33.655 13.970 34.425 14.250 ;
        RECT 33.655 19.410 34.425 19.690 ;
        RECT 33.655 24.850 34.425 25.130 ;
        RECT 34.600 1.880 34.860 2.540 ;
        RECT 34.600 4.260 35.320 4.580 ;
        RECT 34.600 7.320 35.320 7.640 ;
        RECT 34.600 9.700 35.320 10.020 ;
        RECT 34.600 12.760 35.320 13.080 ;
        RECT 34.600 15.140 35.320 15.460 ;
        RECT 34.600 18.200 35.320 18.520 ;
        RECT 34.600 20.580 35.320 20.900 ;
        RECT 34.600 23.640 35.320 23.960 ;
        RECT 34.660 2.540 34.800 4.260 ;
        RECT 34.660 4.580 34.800 7.320 ;
        RECT 34.660 7.640 34.800 9.700 ;
        RECT 34.660 10.020 34.800 12.760 ;
        RECT 34.660 13.080 34.800 15.140 ;
        RECT 34.660 15.460 34.800 18.200 ;
        RECT 34.660 18.520 34.800 20.580 ;
        RECT 34.660 20.900 34.800 23.640 ;
        RECT 34.940 5.310 36.020 5.570 ;
        RECT 34.940 6.330 36.020 6.590 ;
        RECT 34.940 10.750 36.020 11.010 ;
        RECT 34.940 11.770 36.020 12.030 ;
        RECT 34.940 16.190 36.020 16.450 ;
        RECT 34.940 17.210 36.020 17.470 ;
        RECT 34.940 21.630 36.020 21.890 ;
        RECT 34.940 22.650 36.020 22.910 ;
        RECT 35.060 2.560 35.780 2.880 ;
        RECT 35.120 0.410 35.260 2.560 ;
        RECT 35.280 5.255 36.020 5.310 ;
        RECT 35.280 5.570 36.020 5.625 ;
        RECT 35.280 6.275 36.020 6.330 ;
        RECT 35.280 6.590 36.020 6.645 ;
        RECT 35.280 10.695 36.020 10.750 ;
        RECT 35.280 11.010 36.020 11.065 ;
        RECT 35.280 11.715 36.020 11.770 ;
        RECT 35.280 12.030 36.020 12.085 ;
        RECT 35.280 16.135 36.020 16.190 ;
        RECT 35.280 16.450 36.020 16.505 ;
        RECT 35.280 17.155 36.020 17.210 ;
        RECT 35.280 17.470 36.020 17.525 ;
        RECT 35.280 21.575 36.020 21.630 ;
        RECT 35.280 21.890 36.020 21.945 ;
        RECT 35.280 22.595 36.020 22.650 ;
        RECT 35.280 22.910 36.020 22.965 ;
        RECT 39.650 5.255 40.390 5.625 ;
        RECT 39.650 6.275 40.390 6.645 ;
        RECT 39.650 10.695 40.390 11.065 ;
        RECT 39.650 11.715 40.390 12.085 ;
        RECT 39.650 16.135 40.390 16.505 ;
        RECT 39.650 17.155 40.390 17.525 ;
        RECT 39.650 21.575 40.390 21.945 ;
        RECT 39.650 22.595 40.390 22.965 ;
        RECT 39.660 4.260 39.920 4.920 ;
        RECT 39.660 7.320 39.920 7.980 ;
        RECT 39.660 9.700 39.920 10.360 ;
        RECT 39.660 12.760 39.920 13.420 ;
        RECT 39.660 15.140 39.920 15.800 ;
        RECT 39.660 18.200 39.920 18.860 ;
        RECT 39.660 20.580 39.920 21.240 ;
        RECT 39.660 23.640 39.920 24.300 ;
        RECT 39.720 4.920 39.860 5.255 ;
        RECT 39.720 6.645 39.860 7.320 ;
        RECT 39.720 10.360 39.860 10.695 ;
        RECT 39.720 12.085 39.860 12.760 ;
        RECT 39.720 15.800 39.860 16.135 ;
        RECT 39.720 17.525 39.860 18.200 ;
        RECT 39.720 21.240 39.860 21.575 ;
        RECT 39.720 22.965 39.860 23.640 ;
        RECT 40.570 3.555 41.310 3.925 ;
        RECT 40.570 6.275 41.310 6.645 ;
        RECT 40.570 8.995 41.310 9.365 ;
        RECT 40.570 11.715 41.310 12.085 ;
        RECT 40.570 14.435 41.310 14.805 ;
        RECT 40.570 17.155 41.310 17.525 ;
        RECT 40.570 19.875 41.310 20.245 ;
        RECT 40.570 22.595 41.310 22.965 ;
        RECT 40.580 4.260 40.840 4.920 ;
        RECT 40.580 7.320 40.840 7.980 ;
        RECT 40.580 9.700 40.840 10.360 ;
        RECT 40.580 12.760 40.840 13.420 ;
        RECT 40.580 15.140 40.840 15.800 ;
        RECT 40.580 18.200 40.840 18.860 ;
        RECT 40.580 20.580 40.840 21.240 ;
        RECT 40.580 23.640 40.840 24.300 ;
        RECT 40.640 3.925 40.780 4.260 ;
        RECT 40.640 6.645 40.780 7.320 ;
        RECT 40.640 9.365 40.780 9.700 ;
        RECT 40.640 12.085 40.780 12.760 ;
        RECT 40.640 14.805 40.780 15.140 ;
        RECT 40.640 17.525 40.780 18.200 ;
        RECT 40.640 20.245 40.780 20.580 ;
        RECT 40.640 22.965 40.780 23.640 ;
      LAYER met3 ;
        RECT 0.380 3.590 2.695 3.890 ;
        RECT 0.380 4.270 5.455 4.570 ;
        RECT 0.380 4.950 6.375 5.250 ;
        RECT 0.380 5.630 8.445 5.930 ;
        RECT 0.380 6.310 2.695 6.610 ;
        RECT 0.380 6.990 5.225 7.290 ;
        RECT 0.380 7.670 6.375 7.970 ;
        RECT 0.380 8.350 9.135 8.650 ;
        RECT 0.380 9.030 2.695 9.330 ;
        RECT 0.380 9.710 5.455 10.010 ;
        RECT 0.380 10.390 6.375 10.690 ;
        RECT 0.380 11.070 8.905 11.370 ;
        RECT 0.380 11.750 2.695 12.050 ;
        RECT 0.380 12.430 5.225 12.730 ;
        RECT 0.380 13.110 6.375 13.410 ;
        RECT 0.380 13.790 9.135 14.090 ;
        RECT 0.380 14.470 2.695 14.770 ;
        RECT 0.380 15.150 5.455 15.450 ;
        RECT 0.380 15.830 6.375 16.130 ;
        RECT 0.380 16.510 8.905 16.810 ;
        RECT 0.380 17.190 2.695 17.490 ;
        RECT 0.380 17.870 5.225 18.170 ;
        RECT 0.380 18.550 6.375 18.850 ;
        RECT 0.380 19.230 9.135 19.530 ;
        RECT 0.380 19.910 2.695 20.210 ;
        RECT 0.380 20.590 5.455 20.890 ;
        RECT 0.380 21.270 6.375 21.570 ;
        RECT 0.380 21.950 8.905 22.250 ;
        RECT 0.380 22.630 2.695 22.930 ;
        RECT 0.380 23.310 5.225 23.610 ;
        RECT 0.380 23.990 6.375 24.290 ;
        RECT 0.380 24.670 9.135 24.970 ;
        RECT 1.905 3.575 2.695 3.590 ;
        RECT 1.905 3.890 2.695 3.905 ;
        RECT 1.905 6.295 2.695 6.310 ;
        RECT 1.905 6.610 2.695 6.625 ;
        RECT 1.905 9.015 2.695 9.030 ;
        RECT 1.905 9.330 2.695 9.345 ;
        RECT 1.905 11.735 2.695 11.750 ;
        RECT 1.905 12.050 2.695 12.065 ;
        RECT 1.905 14.455 2.695 14.470 ;
        RECT 1.905 14.770 2.695 14.785 ;
        RECT 1.905 17.175 2.695 17.190 ;
        RECT 1.905 17.490 2.695 17.505 ;
        RECT 1.905 19.895 2.695 19.910 ;
        RECT 1.905 20.210 2.695 20.225 ;
        RECT 1.905 22.615 2.695 22.630 ;
        RECT 1.905 22.930 2.695 22.945 ;
        RECT 4.435 6.975 5.225 6.990 ;
        RECT 4.435 7.290 5.225 7.305 ;
        RECT 4.435 12.415 5.225 12.430 ;
        RECT 4.435 12.730 5.225 12.745 ;
        RECT 4.435 17.855 5.225 17.870 ;
        RECT 4.435 18.170 5.225 18.185 ;
        RECT 4.435 23.295 5.225 23.310 ;
        RECT 4.435 23.610 5.225 23.625 ;
        RECT 4.665 4.255 5.455 4.270 ;
        RECT 4.665 4.570 5.455 4.585 ;
        RECT 4.665 9.695 5.455 9.710 ;
        RECT 4.665 10.010 5.455 10.025 ;
        RECT 4.665 15.135 5.455 15.150 ;
        RECT 4.665 15.450 5.455 15.465 ;
        RECT 4.665 20.575 5.455 20.590 ;
        RECT 4.665 20.890 5.455 20.905 ;
        RECT 5.585 4.935 6.375 4.950 ;
        RECT 5.585 5.250 6.375 5.265 ;
        RECT 5.585 7.655 6.375 7.670 ;
        RECT 5.585 7.970 6.375 7.985 ;
        RECT 5.585 10.375 6.375 10.390 ;
        RECT 5.585 10.690 6.375 10.705 ;
        RECT 5.585 13.095 6.375 13.110 ;
        RECT 5.585 13.410 6.375 13.425 ;
        RECT 5.585 15.815 6.375 15.830 ;
        RECT 5.585 16.130 6.375 16.145 ;
        RECT 5.585 18.535 6.375 18.550 ;
        RECT 5.585 18.850 6.375 18.865 ;
        RECT 5.585 21.255 6.375 21.270 ;
        RECT 5.585 21.570 6.375 21.585 ;
        RECT 5.585 23.975 6.375 23.990 ;
        RECT 5.585 24.290 6.375 24.305 ;
        RECT 7.900 5.460 8.445 5.630 ;
        RECT 8.115 4.935 8.445 5.460 ;
        RECT 8.115 5.930 8.445 5.945 ;
        RECT 8.115 11.055 8.905 11.070 ;
        RECT 8.115 11.370 8.905 11.385 ;
        RECT 8.115 16.495 8.905 16.510 ;
        RECT 8.115 16.810 8.905 16.825 ;
        RECT 8.115 21.935 8.905 21.950 ;
        RECT 8.115 22.250 8.905 22.265 ;
        RECT 8.345 8.335 9.135 8.350 ;
        RECT 8.345 8.650 9.135 8.665 ;
        RECT 8.345 13.775 9.135 13.790 ;
        RECT 8.345 14.090 9.135 14.105 ;
        RECT 8.345 19.215 9.135 19.230 ;
        RECT 8.345 19.530 9.135 19.545 ;
        RECT 8.345 24.655 9.135 24.670 ;
        RECT 8.345 24.970 9.135 24.985 ;
        RECT 8.575 6.635 9.365 6.650 ;
        RECT 8.575 6.650 12.355 6.950 ;
        RECT 8.575 6.950 9.365 6.965 ;
        RECT 10.880 0.345 11.660 0.675 ;
        RECT 10.880 5.785 11.660 6.115 ;
        RECT 10.880 11.225 11.660 11.555 ;
        RECT 10.880 16.665 11.660 16.995 ;
        RECT 10.880 22.105 11.660 22.435 ;
        RECT 11.565 6.635 12.355 6.650 ;
        RECT 11.565 6.950 12.355 6.965 ;
        RECT 12.945 12.755 13.735 12.770 ;
        RECT 12.945 12.770 19.255 13.070 ;
        RECT 12.945 13.070 13.735 13.085 ;
        RECT 13.635 15.135 14.425 15.150 ;
        RECT 13.635 15.150 22.935 15.450 ;
        RECT 13.635 15.450 14.425 15.465 ;
        RECT 14.095 21.595 14.885 21.610 ;
        RECT 14.095 21.610 20.635 21.910 ;
        RECT 14.095 21.910 14.885 21.925 ;
        RECT 15.245 5.955 16.035 5.970 ;
        RECT 15.245 5.970 21.555 6.270 ;
        RECT 15.245 6.270 16.940 6.285 ;
        RECT 16.180 6.285 16.940 6.440 ;
        RECT 16.395 5.955 16.725 5.970 ;
        RECT 16.395 6.440 16.725 6.965 ;
        RECT 18.005 21.595 18.795 21.610 ;
        RECT 18.005 21.910 18.795 21.925 ;
        RECT 18.465 12.755 19.255 12.770 ;
        RECT 18.465 13.070 19.255 13.085 ;
        RECT 18.710 15.450 19.930 15.620 ;
        RECT 18.925 15.135 19.715 15.150 ;
        RECT 18.925 15.620 19.715 16.145 ;
        RECT 19.845 21.595 20.635 21.610 ;
        RECT 19.845 21.910 20.635 21.925 ;
        RECT 20.765 5.955 21.555 5.970 ;
        RECT 20.765 6.270 21.555 6.285 ;
        RECT 22.145 15.135 22.935 15.150 ;
        RECT 22.145 15.450 22.935 15.465 ;
        RECT 22.375 5.615 23.165 5.630 ;
        RECT 22.375 5.630 24.775 5.930 ;
        RECT 22.375 5.930 23.165 5.945 ;
        RECT 23.985 4.255 25.695 4.585 ;
        RECT 23.985 5.615 24.775 5.630 ;
        RECT 23.985 5.930 24.775 5.945 ;
        RECT 23.985 7.995 24.775 8.010 ;
        RECT 23.985 8.010 28.225 8.310 ;
        RECT 23.985 8.310 24.775 8.325 ;
        RECT 26.055 19.895 26.845 19.910 ;
        RECT 26.055 19.910 31.445 20.210 ;
        RECT 26.055 20.210 26.845 20.225 ;
        RECT 26.515 5.275 27.305 5.290 ;
        RECT 26.515 5.290 30.985 5.590 ;
        RECT 26.515 5.590 27.305 5.605 ;
        RECT 26.515 6.295 27.305 6.310 ;
        RECT 26.515 6.310 30.985 6.610 ;
        RECT 26.515 6.610 27.305 6.625 ;
        RECT 26.515 16.835 26.845 16.850 ;
        RECT 26.515 16.850 31.445 17.150 ;
        RECT 26.515 17.150 27.060 17.320 ;
        RECT 26.515 17.320 26.845 17.845 ;
        RECT 26.975 10.035 27.305 10.560 ;
        RECT 26.975 10.560 28.440 10.730 ;
        RECT 26.975 10.730 30.985 11.030 ;
        RECT 26.975 11.030 27.305 11.045 ;
        RECT 26.975 11.735 27.305 11.750 ;
        RECT 26.975 11.750 30.985 12.050 ;
        RECT 26.975 12.050 27.520 12.220 ;
        RECT 26.975 12.220 27.305 12.745 ;
        RECT 26.975 22.955 27.765 22.970 ;
        RECT 26.975 22.970 31.445 23.270 ;
        RECT 26.975 23.270 27.765 23.285 ;
        RECT 27.435 15.475 27.765 16.000 ;
        RECT 27.435 16.000 27.980 16.170 ;
        RECT 27.435 16.170 31.445 16.470 ;
        RECT 27.435 16.470 27.765 16.485 ;
        RECT 27.680 8.310 28.225 8.480 ;
        RECT 27.895 7.995 28.225 8.010 ;
        RECT 27.895 8.480 28.225 9.005 ;
        RECT 27.895 10.035 28.225 10.560 ;
        RECT 27.895 11.030 28.225 11.045 ;
        RECT 28.140 6.610 28.900 6.780 ;
        RECT 28.355 6.295 28.685 6.310 ;
        RECT 28.355 6.780 28.685 7.305 ;
        RECT 28.585 5.275 29.375 5.290 ;
        RECT 28.585 5.590 29.375 5.605 ;
        RECT 28.585 20.575 28.915 20.590 ;
        RECT 28.585 20.590 30.525 20.890 ;
        RECT 28.585 20.890 29.130 21.060 ;
        RECT 28.585 21.060 28.915 21.585 ;
        RECT 29.045 15.135 29.375 15.150 ;
        RECT 29.045 15.150 31.905 15.450 ;
        RECT 29.045 15.450 29.375 15.465 ;
        RECT 29.290 12.050 30.050 12.220 ;
        RECT 29.505 8.335 29.835 8.350 ;
        RECT 29.505 8.350 30.985 8.665 ;
        RECT 29.505 8.665 30.050 8.820 ;
        RECT 29.505 8.820 29.835 9.345 ;
        RECT 29.505 11.735 29.835 11.750 ;
        RECT 29.505 12.220 29.835 12.745 ;
        RECT 29.980 20.890 30.525 21.060 ;
        RECT 30.195 8.335 30.985 8.350 ;
        RECT 30.195 20.575 30.525 20.590 ;
        RECT 30.195 21.060 30.525 21.585 ;
        RECT 30.440 5.120 30.985 5.290 ;
        RECT 30.440 6.610 30.985 6.780 ;
        RECT 30.440 10.560 30.985 10.730 ;
        RECT 30.655 4.595 30.985 5.120 ;
        RECT 30.655 5.590 30.985 5.605 ;
        RECT 30.655 6.295 30.985 6.310 ;
        RECT 30.655 6.780 30.985 7.305 ;
        RECT 30.655 10.035 30.985 10.560 ;
        RECT 30.655 11.030 30.985 11.045 ;
        RECT 30.655 11.735 30.985 11.750 ;
        RECT 30.655 12.050 30.985 12.065 ;
        RECT 30.655 16.155 31.445 16.170 ;
        RECT 30.655 16.470 31.445 16.485 ;
        RECT 30.655 16.835 31.445 16.850 ;
        RECT 30.655 17.150 31.445 17.165 ;
        RECT 30.655 19.895 31.445 19.910 ;
        RECT 30.655 20.210 31.445 20.225 ;
        RECT 30.655 22.955 31.445 22.970 ;
        RECT 30.655 23.270 31.445 23.285 ;
        RECT 31.115 15.135 31.905 15.150 ;
        RECT 31.115 15.450 31.905 15.465 ;
        RECT 33.650 3.065 34.430 3.395 ;
        RECT 33.650 8.505 34.430 8.835 ;
        RECT 33.650 13.945 34.430 14.275 ;
        RECT 33.650 19.385 34.430 19.715 ;
        RECT 33.650 24.825 34.430 25.155 ;
        RECT 35.255 5.275 36.045 5.290 ;
        RECT 35.255 5.290 40.415 5.590 ;
        RECT 35.255 5.590 36.045 5.605 ;
        RECT 35.255 6.295 36.045 6.310 ;
        RECT 35.255 6.310 45.160 6.610 ;
        RECT 35.255 6.610 36.045 6.625 ;
        RECT 35.255 10.715 36.045 10.730 ;
        RECT 35.255 10.730 40.415 11.030 ;
        RECT 35.255 11.030 36.045 11.045 ;
        RECT 35.255 11.735 36.045 11.750 ;
        RECT 35.255 11.750 45.160 12.050 ;
        RECT 35.255 12.050 36.045 12.065 ;
        RECT 35.255 16.155 36.045 16.170 ;
        RECT 35.255 16.170 40.415 16.470 ;
        RECT 35.255 16.470 36.045 16.485 ;
        RECT 35.255 17.175 36.045 17.190 ;
        RECT 35.255 17.190 45.160 17.490 ;
        RECT 35.255 17.490 36.045 17.505 ;
        RECT 35.255 21.595 36.045 21.610 ;
        RECT 35.255 21.610 40.415 21.910 ;
        RECT 35.255 21.910 36.045 21.925 ;
        RECT 35.255 22.615 36.045 22.630 ;
        RECT 35.255 22.630 45.160 22.930 ;
        RECT 35.255 22.930 36.045 22.945 ;
        RECT 39.625 5.275 40.415 5.290 ;
        RECT 39.625 5.590 40.415 5.605 ;
        RECT 39.625 6.295 41.335 6.310 ;
        RECT 39.625 6.610 41.335 6.625 ;
        RECT 39.625 10.715 40.415 10.730 ;
        RECT 39.625 11.030 40.415 11.045 ;
        RECT 39.625 11.735 41.335 11.750 ;
        RECT 39.625 12.050 41.335 12.065 ;
        RECT 39.625 16.155 40.415 16.170 ;
        RECT 39.625 16.470 40.415 16.485 ;
        RECT 39.625 17.175 41.335 17.190 ;
        RECT 39.625 17.490 41.335 17.505 ;
        RECT 39.625 21.595 40.415 21.610 ;
        RECT 39.625 21.910 40.415 21.925 ;
        RECT 39.625 22.615 41.335 22.630 ;
        RECT 39.625 22.930 41.335 22.945 ;
        RECT 40.545 3.575 41.335 3.590 ;
        RECT 40.545 3.590 45.160 3.890 ;
        RECT 40.545 3.890 41.335 3.905 ;
        RECT 40.545 9.015 41.335 9.030 ;
        RECT 40.545 9.030 45.160 9.330 ;
        RECT 40.545 9.330 41.335 9.345 ;
        RECT 40.545 14.455 41.335 14.470 ;
        RECT 40.545 14.470 45.160 14.770 ;
        RECT 40.545 14.770 41.335 14.785 ;
        RECT 40.545 19.895 41.335 19.910 ;
        RECT 40.545 19.910 45.160 20.210 ;
        RECT 40.545 20.210 41.335 20.225 ;
  END
END rotlay_dp8_sd

END LIBRARY
