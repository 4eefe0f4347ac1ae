VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rotlay_dp8
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN rotlay_dp8 0.000 0.000 ;
  SIZE 36.800 BY 37.740 ;
  SYMMETRY X Y ;
  PIN A0[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 4.950 0.380 5.250 ;
    END
  END A0[0]
  PIN A0[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 9.030 0.380 9.330 ;
    END
  END A0[1]
  PIN A0[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 13.110 0.380 13.410 ;
    END
  END A0[2]
  PIN A0[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 17.190 0.380 17.490 ;
    END
  END A0[3]
  PIN A0[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 21.270 0.380 21.570 ;
    END
  END A0[4]
  PIN A0[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 25.350 0.380 25.650 ;
    END
  END A0[5]
  PIN A0[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 29.430 0.380 29.730 ;
    END
  END A0[6]
  PIN A0[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 33.510 0.380 33.810 ;
    END
  END A0[7]
  PIN A1[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 5.630 0.380 5.930 ;
    END
  END A1[0]
  PIN A1[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 9.710 0.380 10.010 ;
    END
  END A1[1]
  PIN A1[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 13.790 0.380 14.090 ;
    END
  END A1[2]
  PIN A1[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 17.870 0.380 18.170 ;
    END
  END A1[3]
  PIN A1[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 21.950 0.380 22.250 ;
    END
  END A1[4]
  PIN A1[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 26.030 0.380 26.330 ;
    END
  END A1[5]
  PIN A1[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 30.110 0.380 30.410 ;
    END
  END A1[6]
  PIN A1[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 34.190 0.380 34.490 ;
    END
  END A1[7]
  PIN A2[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 6.310 0.380 6.610 ;
    END
  END A2[0]
  PIN A2[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 10.390 0.380 10.690 ;
    END
  END A2[1]
  PIN A2[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 14.470 0.380 14.770 ;
    END
  END A2[2]
  PIN A2[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 18.550 0.380 18.850 ;
    END
  END A2[3]
  PIN A2[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 22.630 0.380 22.930 ;
    END
  END A2[4]
  PIN A2[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 26.710 0.380 27.010 ;
    END
  END A2[5]
  PIN A2[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 30.790 0.380 31.090 ;
    END
  END A2[6]
  PIN A2[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 34.870 0.380 35.170 ;
    END
  END A2[7]
  PIN A3[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 6.990 0.380 7.290 ;
    END
  END A3[0]
  PIN A3[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 11.070 0.380 11.370 ;
    END
  END A3[1]
  PIN A3[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 15.150 0.380 15.450 ;
    END
  END A3[2]
  PIN A3[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 19.230 0.380 19.530 ;
    END
  END A3[3]
  PIN A3[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 23.310 0.380 23.610 ;
    END
  END A3[4]
  PIN A3[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 27.390 0.380 27.690 ;
    END
  END A3[5]
  PIN A3[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 31.470 0.380 31.770 ;
    END
  END A3[6]
  PIN A3[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.000 35.550 0.380 35.850 ;
    END
  END A3[7]
  PIN Y[0]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 36.420 4.950 36.800 5.250 ;
    END
  END Y[0]
  PIN Y[1]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 36.420 9.030 36.800 9.330 ;
    END
  END Y[1]
  PIN Y[2]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 36.420 13.110 36.800 13.410 ;
    END
  END Y[2]
  PIN Y[3]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 36.420 17.190 36.800 17.490 ;
    END
  END Y[3]
  PIN Y[4]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 36.420 21.270 36.800 21.570 ;
    END
  END Y[4]
  PIN Y[5]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 36.420 25.350 36.800 25.650 ;
    END
  END Y[5]
  PIN Y[6]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 36.420 29.430 36.800 29.730 ;
    END
  END Y[6]
  PIN Y[7]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 36.420 33.510 36.800 33.810 ;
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
        RECT 10.280 0.000 10.420 0.410 ;
    END
  END S[1]
  PIN SH[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.340 0.000 15.480 0.410 ;
    END
  END SH[0]
  PIN SH[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 20.400 0.000 20.540 0.410 ;
    END
  END SH[1]
  PIN SH[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 24.540 0.000 24.680 0.410 ;
    END
  END SH[2]
  PIN OE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.680 0.000 28.820 0.410 ;
    END
  END OE_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.350 36.800 4.830 ;
        RECT 0.000 12.510 36.800 12.990 ;
        RECT 0.000 20.670 36.800 21.150 ;
        RECT 0.000 28.830 36.800 29.310 ;
        RECT 0.000 36.990 36.800 37.470 ;
      LAYER met4 ;
        RECT 26.800 0.240 28.400 37.500 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.270 36.800 0.750 ;
        RECT 0.000 8.430 36.800 8.910 ;
        RECT 0.000 16.590 36.800 17.070 ;
        RECT 0.000 24.750 36.800 25.230 ;
        RECT 0.000 32.910 36.800 33.390 ;
      LAYER met4 ;
        RECT 8.400 0.240 10.000 37.500 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 0.000 0.270 36.800 37.470 ;
      LAYER met1 ;
        RECT 0.000 0.750 36.800 4.350 ;
        RECT 0.000 4.830 36.800 8.430 ;
        RECT 0.000 8.910 36.800 12.510 ;
        RECT 0.000 12.990 36.800 16.590 ;
        RECT 0.000 17.070 36.800 20.670 ;
        RECT 0.000 21.150 36.800 24.750 ;
        RECT 0.000 25.230 36.800 28.830 ;
        RECT 0.000 29.310 36.800 32.910 ;
        RECT 0.000 33.390 36.800 36.990 ;
      LAYER met2 ;
        RECT 1.470 8.995 2.210 9.365 ;
        RECT 1.470 17.155 2.210 17.525 ;
        RECT 1.470 25.315 2.210 25.685 ;
        RECT 1.470 33.475 2.210 33.845 ;
        RECT 1.940 9.700 2.200 10.360 ;
        RECT 1.940 17.860 2.200 18.520 ;
        RECT 1.940 26.020 2.200 26.680 ;
        RECT 1.940 34.180 2.200 34.840 ;
        RECT 2.000 9.365 2.140 9.700 ;
        RECT 2.000 17.525 2.140 17.860 ;
        RECT 2.000 25.685 2.140 26.020 ;
        RECT 2.000 33.845 2.140 34.180 ;
        RECT 2.630 6.640 2.890 7.300 ;
        RECT 2.630 10.040 2.890 10.700 ;
        RECT 2.630 14.800 2.890 15.460 ;
        RECT 2.630 18.200 2.890 18.860 ;
        RECT 2.630 31.120 2.890 31.780 ;
        RECT 2.630 34.520 2.890 35.180 ;
        RECT 2.690 7.300 2.830 10.040 ;
        RECT 2.690 10.700 2.830 14.800 ;
        RECT 2.690 15.460 2.830 18.200 ;
        RECT 2.690 18.860 2.830 31.120 ;
        RECT 2.690 31.780 2.830 34.520 ;
        RECT 3.080 4.915 3.820 5.285 ;
        RECT 3.080 13.075 3.820 13.445 ;
        RECT 3.080 21.235 3.820 21.605 ;
        RECT 3.080 29.395 3.820 29.765 ;
        RECT 3.090 7.320 3.350 7.640 ;
        RECT 3.090 15.480 3.350 15.800 ;
        RECT 3.090 23.640 3.350 23.960 ;
        RECT 3.090 31.800 3.350 32.120 ;
        RECT 3.150 5.285 3.290 7.320 ;
        RECT 3.150 13.445 3.290 15.480 ;
        RECT 3.150 21.605 3.290 23.640 ;
        RECT 3.150 29.765 3.290 31.800 ;
        RECT 3.770 6.275 4.510 6.645 ;
        RECT 3.770 6.955 4.510 7.325 ;
        RECT 3.770 11.035 4.510 11.405 ;
        RECT 3.770 14.435 4.510 14.805 ;
        RECT 3.770 15.115 4.510 15.485 ;
        RECT 3.770 19.195 4.510 19.565 ;
        RECT 3.770 22.595 4.510 22.965 ;
        RECT 3.770 23.275 4.510 23.645 ;
        RECT 4.230 0.155 4.760 0.410 ;
        RECT 4.230 0.410 4.970 0.525 ;
        RECT 4.230 27.355 4.970 27.725 ;
        RECT 4.230 30.755 4.970 31.125 ;
        RECT 4.230 31.435 4.970 31.805 ;
        RECT 4.230 35.515 4.970 35.885 ;
        RECT 4.240 5.960 4.500 6.275 ;
        RECT 4.240 7.660 4.500 8.320 ;
        RECT 4.240 9.020 4.500 9.680 ;
        RECT 4.240 14.120 4.500 14.435 ;
        RECT 4.240 15.820 4.500 16.480 ;
        RECT 4.240 17.180 4.500 17.840 ;
        RECT 4.240 22.280 4.500 22.595 ;
        RECT 4.240 23.980 4.500 24.640 ;
        RECT 4.240 25.340 4.500 26.000 ;
        RECT 4.240 30.440 4.500 30.755 ;
        RECT 4.240 32.140 4.500 32.800 ;
        RECT 4.240 33.500 4.500 34.160 ;
        RECT 4.300 7.325 4.440 7.660 ;
        RECT 4.300 9.680 4.440 11.035 ;
        RECT 4.300 15.485 4.440 15.820 ;
        RECT 4.300 17.840 4.440 19.195 ;
        RECT 4.300 23.645 4.440 23.980 ;
        RECT 4.300 26.000 4.440 27.355 ;
        RECT 4.300 31.805 4.440 32.140 ;
        RECT 4.300 34.160 4.440 35.515 ;
        RECT 4.700 3.240 4.960 3.900 ;
        RECT 4.700 6.980 5.420 7.300 ;
        RECT 4.700 23.300 5.420 23.620 ;
        RECT 4.700 26.360 5.420 26.680 ;
        RECT 4.760 3.900 4.900 6.980 ;
        RECT 4.760 7.300 4.900 23.300 ;
        RECT 4.760 23.620 4.900 26.360 ;
        RECT 4.900 0.155 4.970 0.410 ;
        RECT 5.380 0.155 6.120 0.525 ;
        RECT 5.390 1.880 5.650 2.540 ;
        RECT 5.450 0.525 5.590 1.880 ;
        RECT 6.540 3.580 6.800 4.240 ;
        RECT 6.540 6.300 6.800 6.960 ;
        RECT 6.540 10.380 6.800 11.040 ;
        RECT 6.540 14.460 6.800 15.120 ;
        RECT 6.540 18.540 6.800 19.200 ;
        RECT 6.540 22.620 6.800 23.280 ;
        RECT 6.540 26.700 6.800 27.360 ;
        RECT 6.540 30.780 6.800 31.440 ;
        RECT 6.540 34.860 6.800 35.520 ;
        RECT 6.600 4.240 6.740 6.300 ;
        RECT 6.600 6.960 6.740 10.380 ;
        RECT 6.600 11.040 6.740 14.460 ;
        RECT 6.600 15.120 6.740 18.540 ;
        RECT 6.600 19.200 6.740 22.620 ;
        RECT 6.600 23.280 6.740 26.700 ;
        RECT 6.600 27.360 6.740 30.780 ;
        RECT 6.600 31.440 6.740 34.860 ;
        RECT 7.000 2.560 7.260 3.220 ;
        RECT 7.000 6.300 7.260 6.620 ;
        RECT 7.000 10.720 7.260 11.040 ;
        RECT 7.000 14.460 7.260 14.780 ;
        RECT 7.000 18.880 7.260 19.200 ;
        RECT 7.000 22.620 7.260 22.940 ;
        RECT 7.000 27.040 7.260 27.360 ;
        RECT 7.000 30.780 7.260 31.100 ;
        RECT 7.000 35.200 7.720 35.520 ;
        RECT 7.060 3.220 7.200 6.300 ;
        RECT 7.060 6.620 7.200 10.720 ;
        RECT 7.060 11.040 7.200 14.460 ;
        RECT 7.060 14.780 7.200 18.880 ;
        RECT 7.060 19.200 7.200 22.620 ;
        RECT 7.060 22.940 7.200 27.040 ;
        RECT 7.060 27.360 7.200 30.780 ;
        RECT 7.060 31.100 7.200 35.200 ;
        RECT 7.460 3.580 7.720 4.240 ;
        RECT 7.460 6.980 7.720 7.300 ;
        RECT 7.460 10.040 7.720 10.360 ;
        RECT 7.460 15.140 7.720 15.460 ;
        RECT 7.460 18.200 7.720 18.520 ;
        RECT 7.460 23.300 7.720 23.620 ;
        RECT 7.460 26.360 7.720 26.680 ;
        RECT 7.460 31.460 7.720 31.780 ;
        RECT 7.460 34.520 7.720 34.840 ;
        RECT 7.520 4.240 7.660 6.980 ;
        RECT 7.520 7.300 7.660 10.040 ;
        RECT 7.520 10.360 7.660 15.140 ;
        RECT 7.520 15.460 7.660 18.200 ;
        RECT 7.520 18.520 7.660 23.300 ;
        RECT 7.520 23.620 7.660 26.360 ;
        RECT 7.520 26.680 7.660 31.460 ;
        RECT 7.520 31.780 7.660 34.520 ;
        RECT 7.910 9.675 8.650 10.045 ;
        RECT 7.910 17.835 8.650 18.205 ;
        RECT 7.910 25.995 8.650 26.365 ;
        RECT 7.910 34.155 8.650 34.525 ;
        RECT 7.920 11.740 8.180 12.400 ;
        RECT 7.920 19.900 8.180 20.560 ;
        RECT 7.920 28.060 8.180 28.720 ;
        RECT 7.920 36.220 8.180 36.880 ;
        RECT 7.980 10.045 8.120 11.740 ;
        RECT 7.980 18.205 8.120 19.900 ;
        RECT 7.980 26.365 8.120 28.060 ;
        RECT 7.980 34.525 8.120 36.220 ;
        RECT 8.370 10.355 9.110 10.725 ;
        RECT 8.370 18.515 9.110 18.885 ;
        RECT 8.370 26.675 9.110 27.045 ;
        RECT 8.370 34.835 9.110 35.205 ;
        RECT 8.380 10.725 8.640 11.040 ;
        RECT 8.380 18.885 8.640 19.200 ;
        RECT 8.380 27.045 8.640 27.360 ;
        RECT 8.380 35.205 8.640 35.520 ;
        RECT 8.600 5.595 9.340 5.965 ;
        RECT 8.600 13.755 9.340 14.125 ;
        RECT 8.600 21.915 9.340 22.285 ;
        RECT 8.600 30.075 9.340 30.445 ;
        RECT 8.610 4.940 9.330 5.260 ;
        RECT 8.610 13.100 9.330 13.420 ;
        RECT 8.610 21.260 9.330 21.580 ;
        RECT 8.610 29.420 9.330 29.740 ;
        RECT 8.670 5.260 8.810 5.595 ;
        RECT 8.670 13.420 8.810 13.755 ;
        RECT 8.670 21.580 8.810 21.915 ;
        RECT 8.670 29.740 8.810 30.075 ;
        RECT 8.815 0.370 9.585 0.650 ;
        RECT 8.815 8.530 9.585 8.810 ;
        RECT 8.815 16.690 9.585 16.970 ;
        RECT 8.815 24.850 9.585 25.130 ;
        RECT 8.815 33.010 9.585 33.290 ;
        RECT 10.280 0.410 10.420 1.880 ;
        RECT 10.280 1.880 10.710 2.110 ;
        RECT 10.450 2.110 10.710 2.540 ;
        RECT 10.900 14.435 11.640 14.805 ;
        RECT 10.910 33.500 11.170 34.160 ;
        RECT 10.970 14.805 11.110 33.500 ;
        RECT 11.820 13.075 12.560 13.445 ;
        RECT 11.820 21.235 12.560 21.605 ;
        RECT 11.830 17.180 12.550 17.500 ;
        RECT 11.830 25.340 12.550 25.660 ;
        RECT 12.060 33.500 12.780 33.820 ;
        RECT 12.280 29.395 13.020 29.765 ;
        RECT 12.290 7.660 12.550 8.320 ;
        RECT 12.290 9.020 13.010 9.340 ;
        RECT 12.290 15.820 12.550 16.480 ;
        RECT 12.290 23.980 12.550 24.640 ;
        RECT 12.350 8.320 12.490 9.020 ;
        RECT 12.350 9.340 12.490 13.075 ;
        RECT 12.350 16.480 12.490 17.180 ;
        RECT 12.350 17.500 12.490 21.235 ;
        RECT 12.350 24.640 12.490 25.340 ;
        RECT 12.350 25.660 12.490 29.395 ;
        RECT 12.520 30.100 12.780 30.760 ;
        RECT 12.580 30.760 12.720 33.500 ;
        RECT 12.740 18.175 13.480 18.545 ;
        RECT 12.740 26.335 13.480 26.705 ;
        RECT 12.750 11.400 13.010 12.060 ;
        RECT 12.750 13.100 13.010 13.420 ;
        RECT 12.750 19.560 13.010 20.220 ;
        RECT 12.750 21.260 13.010 21.580 ;
        RECT 12.810 12.060 12.950 13.100 ;
        RECT 12.810 13.420 12.950 18.175 ;
        RECT 12.810 20.220 12.950 21.260 ;
        RECT 12.810 21.580 12.950 26.335 ;
        RECT 13.200 21.235 13.940 21.605 ;
        RECT 13.200 29.395 13.940 29.765 ;
        RECT 13.670 21.940 13.930 22.260 ;
        RECT 13.670 30.100 13.930 30.420 ;
        RECT 13.730 21.605 13.870 21.940 ;
        RECT 13.730 29.765 13.870 30.100 ;
        RECT 13.890 13.075 15.090 13.445 ;
        RECT 14.350 18.175 15.090 18.545 ;
        RECT 14.350 21.235 14.630 22.285 ;
        RECT 14.350 26.335 15.090 26.705 ;
        RECT 14.350 29.395 14.630 30.445 ;
        RECT 14.420 13.445 15.090 14.100 ;
        RECT 14.420 22.285 14.560 25.340 ;
        RECT 14.420 25.340 14.850 25.910 ;
        RECT 14.420 30.445 14.560 33.500 ;
        RECT 14.420 33.500 14.850 34.070 ;
        RECT 14.590 5.280 14.850 5.940 ;
        RECT 14.590 9.020 14.850 9.680 ;
        RECT 14.590 17.180 14.850 17.840 ;
        RECT 14.590 25.910 14.850 26.000 ;
        RECT 14.590 34.070 14.850 34.160 ;
        RECT 14.650 5.940 14.790 9.020 ;
        RECT 14.650 14.100 15.090 14.690 ;
        RECT 14.650 14.690 14.790 17.180 ;
        RECT 14.810 0.155 15.340 0.410 ;
        RECT 14.810 0.410 15.550 0.525 ;
        RECT 14.820 19.220 15.080 19.880 ;
        RECT 14.820 23.980 15.080 24.640 ;
        RECT 14.820 27.380 15.080 28.040 ;
        RECT 14.820 32.140 15.080 32.800 ;
        RECT 14.820 34.520 15.540 34.840 ;
        RECT 14.880 18.545 15.020 19.220 ;
        RECT 14.880 19.880 15.020 23.980 ;
        RECT 14.880 26.705 15.020 27.380 ;
        RECT 14.880 28.040 15.020 32.140 ;
        RECT 15.050 2.900 15.310 3.560 ;
        RECT 15.050 6.980 15.770 7.300 ;
        RECT 15.050 10.040 15.770 10.360 ;
        RECT 15.110 3.560 15.250 6.980 ;
        RECT 15.110 7.300 15.250 8.770 ;
        RECT 15.110 8.770 15.480 10.040 ;
        RECT 15.280 15.140 15.540 15.460 ;
        RECT 15.280 18.200 15.540 18.520 ;
        RECT 15.280 23.300 15.540 23.620 ;
        RECT 15.280 26.360 15.540 26.680 ;
        RECT 15.280 31.460 15.540 31.780 ;
        RECT 15.340 10.360 15.480 15.140 ;
        RECT 15.340 15.460 15.480 18.200 ;
        RECT 15.340 18.520 15.480 23.300 ;
        RECT 15.340 23.620 15.480 26.360 ;
        RECT 15.340 26.680 15.480 31.460 ;
        RECT 15.340 31.780 15.480 34.520 ;
        RECT 15.480 0.155 15.550 0.410 ;
        RECT 15.730 14.435 16.010 15.485 ;
        RECT 15.740 34.520 16.460 34.840 ;
        RECT 15.800 15.485 15.940 34.520 ;
        RECT 15.960 0.155 16.700 0.525 ;
        RECT 15.970 1.880 16.230 2.540 ;
        RECT 16.030 0.525 16.170 1.880 ;
        RECT 16.200 9.360 16.460 9.680 ;
        RECT 16.200 31.460 16.460 31.780 ;
        RECT 16.260 9.680 16.400 31.460 ;
        RECT 16.430 5.280 17.150 5.600 ;
        RECT 16.430 35.540 17.150 35.860 ;
        RECT 16.890 25.680 17.150 26.340 ;
        RECT 16.890 29.420 17.150 30.080 ;
        RECT 16.950 5.600 17.090 25.680 ;
        RECT 16.950 26.340 17.090 29.420 ;
        RECT 16.950 30.080 17.090 35.540 ;
        RECT 17.580 2.560 17.840 3.220 ;
        RECT 17.580 6.300 17.840 6.620 ;
        RECT 17.580 10.720 17.840 11.040 ;
        RECT 17.580 14.460 17.840 14.780 ;
        RECT 17.580 18.880 17.840 19.200 ;
        RECT 17.580 22.620 17.840 22.940 ;
        RECT 17.580 27.040 17.840 27.360 ;
        RECT 17.580 30.780 17.840 31.100 ;
        RECT 17.580 35.200 18.300 35.520 ;
        RECT 17.640 3.220 17.780 6.300 ;
        RECT 17.640 6.620 17.780 10.720 ;
        RECT 17.640 11.040 17.780 14.460 ;
        RECT 17.640 14.780 17.780 18.880 ;
        RECT 17.640 19.200 17.780 22.620 ;
        RECT 17.640 22.940 17.780 27.040 ;
        RECT 17.640 27.360 17.780 30.780 ;
        RECT 17.640 31.100 17.780 35.200 ;
        RECT 18.040 3.240 18.300 3.900 ;
        RECT 18.040 6.980 18.300 7.300 ;
        RECT 18.040 10.040 18.300 10.360 ;
        RECT 18.040 15.140 18.300 15.460 ;
        RECT 18.040 18.200 18.300 18.520 ;
        RECT 18.040 23.300 18.300 23.620 ;
        RECT 18.040 26.360 18.300 26.680 ;
        RECT 18.040 31.460 18.300 31.780 ;
        RECT 18.040 34.520 18.300 34.840 ;
        RECT 18.100 3.900 18.240 6.980 ;
        RECT 18.100 7.300 18.240 10.040 ;
        RECT 18.100 10.360 18.240 15.140 ;
        RECT 18.100 15.460 18.240 18.200 ;
        RECT 18.100 18.520 18.240 23.300 ;
        RECT 18.100 23.620 18.240 26.360 ;
        RECT 18.100 26.680 18.240 31.460 ;
        RECT 18.100 31.780 18.240 34.520 ;
        RECT 18.500 3.920 19.220 4.240 ;
        RECT 18.500 6.640 18.760 7.300 ;
        RECT 18.500 10.380 18.760 11.040 ;
        RECT 18.500 14.800 18.760 15.460 ;
        RECT 18.500 18.540 18.760 19.200 ;
        RECT 18.500 22.960 18.760 23.620 ;
        RECT 18.500 26.700 18.760 27.360 ;
        RECT 18.500 31.120 18.760 31.780 ;
        RECT 18.500 34.860 18.760 35.520 ;
        RECT 18.560 4.240 18.700 6.640 ;
        RECT 18.560 7.300 18.700 10.380 ;
        RECT 18.560 11.040 18.700 14.800 ;
        RECT 18.560 15.460 18.700 18.540 ;
        RECT 18.560 19.200 18.700 22.960 ;
        RECT 18.560 23.620 18.700 26.700 ;
        RECT 18.560 27.360 18.700 31.120 ;
        RECT 18.560 31.780 18.700 34.860 ;
        RECT 18.950 14.435 19.690 14.805 ;
        RECT 18.960 4.940 19.220 5.600 ;
        RECT 18.960 9.020 19.220 9.680 ;
        RECT 19.020 5.600 19.160 9.020 ;
        RECT 19.020 9.680 19.160 14.435 ;
        RECT 20.110 1.880 20.540 2.110 ;
        RECT 20.110 2.110 20.370 2.540 ;
        RECT 20.110 16.160 20.830 16.480 ;
        RECT 20.110 18.540 20.370 19.200 ;
        RECT 20.110 33.500 20.370 34.160 ;
        RECT 20.170 19.200 20.310 33.500 ;
        RECT 20.400 0.410 20.540 1.880 ;
        RECT 20.570 8.000 21.290 8.320 ;
        RECT 20.570 29.420 21.290 29.740 ;
        RECT 20.630 16.480 20.770 29.420 ;
        RECT 21.020 23.615 21.760 23.985 ;
        RECT 21.030 4.940 21.750 5.260 ;
        RECT 21.030 21.260 21.290 21.580 ;
        RECT 21.090 8.320 21.230 21.260 ;
        RECT 21.490 21.940 21.750 22.600 ;
        RECT 21.490 25.340 21.750 26.000 ;
        RECT 21.550 5.260 21.690 21.940 ;
        RECT 21.550 23.985 21.690 25.340 ;
        RECT 21.950 2.560 22.210 3.220 ;
        RECT 21.950 14.460 22.210 15.120 ;
        RECT 21.950 17.860 22.210 18.520 ;
        RECT 21.950 19.560 22.210 20.220 ;
        RECT 21.950 34.180 22.210 34.840 ;
        RECT 22.010 3.220 22.150 14.460 ;
        RECT 22.010 15.120 22.150 17.860 ;
        RECT 22.010 20.220 22.150 34.180 ;
        RECT 22.290 30.130 22.930 30.390 ;
        RECT 22.410 9.020 22.670 9.680 ;
        RECT 22.410 25.340 22.670 26.000 ;
        RECT 22.470 9.680 22.610 25.340 ;
        RECT 22.640 2.560 22.900 3.220 ;
        RECT 22.640 6.300 22.900 6.960 ;
        RECT 22.640 30.100 22.900 30.130 ;
        RECT 22.640 30.390 22.900 30.420 ;
        RECT 22.700 3.220 22.840 6.300 ;
        RECT 22.700 27.810 23.070 29.420 ;
        RECT 22.700 29.420 23.130 29.450 ;
        RECT 22.700 29.450 23.480 29.710 ;
        RECT 22.700 29.710 23.130 29.740 ;
        RECT 22.700 29.740 22.840 30.100 ;
        RECT 22.840 13.130 23.480 13.390 ;
        RECT 22.870 13.100 23.130 13.130 ;
        RECT 22.870 13.390 23.130 13.420 ;
        RECT 22.930 13.420 23.070 27.810 ;
        RECT 23.090 10.355 23.830 10.725 ;
        RECT 23.550 23.615 23.830 24.665 ;
        RECT 23.550 26.335 23.830 26.705 ;
        RECT 23.560 3.580 23.820 4.240 ;
        RECT 23.560 5.960 23.820 6.620 ;
        RECT 23.560 6.980 23.820 7.640 ;
        RECT 23.560 9.700 23.820 10.355 ;
        RECT 23.560 11.740 23.820 12.400 ;
        RECT 23.560 25.340 23.820 25.660 ;
        RECT 23.560 26.020 23.820 26.335 ;
        RECT 23.560 31.460 23.820 32.120 ;
        RECT 23.560 34.180 23.820 34.840 ;
        RECT 23.620 4.240 23.760 5.960 ;
        RECT 23.620 7.640 23.760 9.700 ;
        RECT 23.620 12.400 23.760 23.615 ;
        RECT 23.620 24.665 23.760 25.340 ;
        RECT 23.620 26.705 23.760 31.460 ;
        RECT 23.620 32.120 23.760 34.180 ;
        RECT 24.010 10.355 24.290 11.405 ;
        RECT 24.010 25.655 24.290 26.705 ;
        RECT 24.010 27.015 24.290 28.065 ;
        RECT 24.020 21.260 24.280 21.920 ;
        RECT 24.020 30.780 24.280 31.100 ;
        RECT 24.020 35.200 24.280 35.860 ;
        RECT 24.080 11.405 24.220 21.260 ;
        RECT 24.080 21.920 24.220 25.655 ;
        RECT 24.080 28.065 24.220 30.780 ;
        RECT 24.080 31.100 24.220 35.200 ;
        RECT 24.250 1.880 24.680 2.110 ;
        RECT 24.250 2.110 24.510 2.540 ;
        RECT 24.470 27.015 25.210 27.385 ;
        RECT 24.480 3.580 24.740 4.240 ;
        RECT 24.480 11.400 24.740 12.060 ;
        RECT 24.480 13.440 24.740 14.100 ;
        RECT 24.480 19.560 24.740 20.220 ;
        RECT 24.480 21.600 24.740 22.260 ;
        RECT 24.540 0.410 24.680 1.880 ;
        RECT 24.540 4.240 24.680 11.400 ;
        RECT 24.540 12.060 24.680 13.440 ;
        RECT 24.540 14.100 24.680 19.560 ;
        RECT 24.540 20.220 24.680 21.600 ;
        RECT 24.540 22.260 24.680 27.015 ;
        RECT 27.215 4.450 27.985 4.730 ;
        RECT 27.215 12.610 27.985 12.890 ;
        RECT 27.215 20.770 27.985 21.050 ;
        RECT 27.215 28.930 27.985 29.210 ;
        RECT 27.215 37.090 27.985 37.370 ;
        RECT 28.390 3.580 28.650 4.240 ;
        RECT 28.390 6.300 29.110 6.620 ;
        RECT 28.390 10.720 28.650 11.380 ;
        RECT 28.390 14.460 29.110 14.780 ;
        RECT 28.390 18.880 28.650 19.540 ;
        RECT 28.390 22.620 29.110 22.940 ;
        RECT 28.390 27.040 28.650 27.700 ;
        RECT 28.390 30.780 29.110 31.100 ;
        RECT 28.390 35.200 28.650 35.860 ;
        RECT 28.450 4.240 28.590 6.300 ;
        RECT 28.450 6.620 28.590 10.720 ;
        RECT 28.450 11.380 28.590 14.460 ;
        RECT 28.450 14.780 28.590 18.880 ;
        RECT 28.450 19.540 28.590 22.620 ;
        RECT 28.450 22.940 28.590 27.040 ;
        RECT 28.450 27.700 28.590 30.780 ;
        RECT 28.450 31.100 28.590 35.200 ;
        RECT 28.620 1.880 28.880 2.540 ;
        RECT 28.680 0.410 28.820 1.880 ;
        RECT 32.060 4.915 32.800 5.285 ;
        RECT 32.060 13.075 32.800 13.445 ;
        RECT 32.060 21.235 32.800 21.605 ;
        RECT 32.060 29.395 32.800 29.765 ;
        RECT 32.070 6.300 32.330 6.960 ;
        RECT 32.070 14.460 32.330 15.120 ;
        RECT 32.070 22.620 32.330 23.280 ;
        RECT 32.070 30.780 32.330 31.440 ;
        RECT 32.130 5.285 32.270 6.300 ;
        RECT 32.130 13.445 32.270 14.460 ;
        RECT 32.130 21.605 32.270 22.620 ;
        RECT 32.130 29.765 32.270 30.780 ;
        RECT 32.290 8.995 33.030 9.365 ;
        RECT 32.290 17.155 33.030 17.525 ;
        RECT 32.290 25.315 33.030 25.685 ;
        RECT 32.290 33.475 33.030 33.845 ;
        RECT 32.300 10.720 32.560 11.380 ;
        RECT 32.300 18.880 32.560 19.540 ;
        RECT 32.300 27.040 32.560 27.700 ;
        RECT 32.300 35.200 32.560 35.860 ;
        RECT 32.360 9.365 32.500 10.720 ;
        RECT 32.360 17.525 32.500 18.880 ;
        RECT 32.360 25.685 32.500 27.040 ;
        RECT 32.360 33.845 32.500 35.200 ;
      LAYER met3 ;
        RECT 0.380 4.950 3.845 5.250 ;
        RECT 0.380 5.630 9.365 5.930 ;
        RECT 0.380 6.310 4.535 6.610 ;
        RECT 0.380 6.990 4.535 7.290 ;
        RECT 0.380 9.030 2.235 9.330 ;
        RECT 0.380 9.710 8.675 10.010 ;
        RECT 0.380 10.390 9.135 10.690 ;
        RECT 0.380 11.070 4.535 11.370 ;
        RECT 0.380 13.110 3.845 13.410 ;
        RECT 0.380 13.790 9.365 14.090 ;
        RECT 0.380 14.470 4.535 14.770 ;
        RECT 0.380 15.150 4.535 15.450 ;
        RECT 0.380 17.190 2.235 17.490 ;
        RECT 0.380 17.870 8.675 18.170 ;
        RECT 0.380 18.550 9.135 18.850 ;
        RECT 0.380 19.230 4.535 19.530 ;
        RECT 0.380 21.270 3.845 21.570 ;
        RECT 0.380 21.950 9.365 22.250 ;
        RECT 0.380 22.630 4.535 22.930 ;
        RECT 0.380 23.310 4.535 23.610 ;
        RECT 0.380 25.350 2.235 25.650 ;
        RECT 0.380 26.030 8.675 26.330 ;
        RECT 0.380 26.710 9.135 27.010 ;
        RECT 0.380 27.390 4.995 27.690 ;
        RECT 0.380 29.430 3.845 29.730 ;
        RECT 0.380 30.110 9.365 30.410 ;
        RECT 0.380 30.790 4.995 31.090 ;
        RECT 0.380 31.470 4.995 31.770 ;
        RECT 0.380 33.510 2.235 33.810 ;
        RECT 0.380 34.190 8.675 34.490 ;
        RECT 0.380 34.870 9.135 35.170 ;
        RECT 0.380 35.550 4.995 35.850 ;
        RECT 1.445 9.015 2.235 9.030 ;
        RECT 1.445 9.330 2.235 9.345 ;
        RECT 1.445 17.175 2.235 17.190 ;
        RECT 1.445 17.490 2.235 17.505 ;
        RECT 1.445 25.335 2.235 25.350 ;
        RECT 1.445 25.650 2.235 25.665 ;
        RECT 1.445 33.495 2.235 33.510 ;
        RECT 1.445 33.810 2.235 33.825 ;
        RECT 3.055 4.935 3.845 4.950 ;
        RECT 3.055 5.250 3.845 5.265 ;
        RECT 3.055 13.095 3.845 13.110 ;
        RECT 3.055 13.410 3.845 13.425 ;
        RECT 3.055 21.255 3.845 21.270 ;
        RECT 3.055 21.570 3.845 21.585 ;
        RECT 3.055 29.415 3.845 29.430 ;
        RECT 3.055 29.730 3.845 29.745 ;
        RECT 3.745 6.295 4.535 6.310 ;
        RECT 3.745 6.610 4.535 6.625 ;
        RECT 3.745 6.975 4.535 6.990 ;
        RECT 3.745 7.290 4.535 7.305 ;
        RECT 3.745 11.055 4.535 11.070 ;
        RECT 3.745 11.370 4.535 11.385 ;
        RECT 3.745 14.455 4.535 14.470 ;
        RECT 3.745 14.770 4.535 14.785 ;
        RECT 3.745 15.135 4.535 15.150 ;
        RECT 3.745 15.450 4.535 15.465 ;
        RECT 3.745 19.215 4.535 19.230 ;
        RECT 3.745 19.530 4.535 19.545 ;
        RECT 3.745 22.615 4.535 22.630 ;
        RECT 3.745 22.930 4.535 22.945 ;
        RECT 3.745 23.295 4.535 23.310 ;
        RECT 3.745 23.610 4.535 23.625 ;
        RECT 4.205 0.175 4.995 0.190 ;
        RECT 4.205 0.190 6.145 0.490 ;
        RECT 4.205 0.490 4.995 0.505 ;
        RECT 4.205 27.375 4.995 27.390 ;
        RECT 4.205 27.690 4.995 27.705 ;
        RECT 4.205 30.775 4.995 30.790 ;
        RECT 4.205 31.090 4.995 31.105 ;
        RECT 4.205 31.455 4.995 31.470 ;
        RECT 4.205 31.770 4.995 31.785 ;
        RECT 4.205 35.535 4.995 35.550 ;
        RECT 4.205 35.850 4.995 35.865 ;
        RECT 5.355 0.175 6.145 0.190 ;
        RECT 5.355 0.490 6.145 0.505 ;
        RECT 7.885 9.695 8.675 9.710 ;
        RECT 7.885 10.010 8.675 10.025 ;
        RECT 7.885 17.855 8.675 17.870 ;
        RECT 7.885 18.170 8.675 18.185 ;
        RECT 7.885 26.015 8.675 26.030 ;
        RECT 7.885 26.330 8.675 26.345 ;
        RECT 7.885 34.175 8.675 34.190 ;
        RECT 7.885 34.490 8.675 34.505 ;
        RECT 8.345 10.375 9.135 10.390 ;
        RECT 8.345 10.690 9.135 10.705 ;
        RECT 8.345 18.535 9.135 18.550 ;
        RECT 8.345 18.850 9.135 18.865 ;
        RECT 8.345 26.695 9.135 26.710 ;
        RECT 8.345 27.010 9.135 27.025 ;
        RECT 8.345 34.855 9.135 34.870 ;
        RECT 8.345 35.170 9.135 35.185 ;
        RECT 8.575 5.615 9.365 5.630 ;
        RECT 8.575 5.930 9.365 5.945 ;
        RECT 8.575 13.775 9.365 13.790 ;
        RECT 8.575 14.090 9.365 14.105 ;
        RECT 8.575 21.935 9.365 21.950 ;
        RECT 8.575 22.250 9.365 22.265 ;
        RECT 8.575 30.095 9.365 30.110 ;
        RECT 8.575 30.410 9.365 30.425 ;
        RECT 8.810 0.345 9.590 0.675 ;
        RECT 8.810 8.505 9.590 8.835 ;
        RECT 8.810 16.665 9.590 16.995 ;
        RECT 8.810 24.825 9.590 25.155 ;
        RECT 8.810 32.985 9.590 33.315 ;
        RECT 10.875 14.455 11.665 14.470 ;
        RECT 10.875 14.470 19.715 14.770 ;
        RECT 10.875 14.770 11.665 14.785 ;
        RECT 11.795 13.095 12.585 13.110 ;
        RECT 11.795 13.110 15.115 13.410 ;
        RECT 11.795 13.410 12.585 13.425 ;
        RECT 11.795 21.255 12.585 21.270 ;
        RECT 11.795 21.270 14.655 21.570 ;
        RECT 11.795 21.570 12.585 21.585 ;
        RECT 12.255 29.415 13.965 29.430 ;
        RECT 12.255 29.430 14.655 29.745 ;
        RECT 12.715 18.195 13.505 18.210 ;
        RECT 12.715 18.210 15.115 18.510 ;
        RECT 12.715 18.510 13.505 18.525 ;
        RECT 12.715 26.355 13.505 26.370 ;
        RECT 12.715 26.370 15.115 26.670 ;
        RECT 12.715 26.670 13.505 26.685 ;
        RECT 13.175 21.255 13.965 21.270 ;
        RECT 13.175 21.570 14.655 21.585 ;
        RECT 13.865 13.095 15.115 13.110 ;
        RECT 13.865 13.410 15.115 13.425 ;
        RECT 14.110 21.585 14.655 21.740 ;
        RECT 14.110 29.745 14.655 29.900 ;
        RECT 14.325 18.195 15.115 18.210 ;
        RECT 14.325 18.510 15.115 18.525 ;
        RECT 14.325 21.255 14.655 21.270 ;
        RECT 14.325 21.740 14.655 22.265 ;
        RECT 14.325 26.355 15.115 26.370 ;
        RECT 14.325 26.670 15.115 26.685 ;
        RECT 14.325 29.415 14.655 29.430 ;
        RECT 14.325 29.900 14.655 30.425 ;
        RECT 14.570 13.425 15.115 13.580 ;
        RECT 14.785 0.175 15.575 0.190 ;
        RECT 14.785 0.190 16.725 0.490 ;
        RECT 14.785 0.490 15.575 0.505 ;
        RECT 14.785 13.580 15.115 14.105 ;
        RECT 15.490 14.770 16.250 14.940 ;
        RECT 15.705 14.455 16.035 14.470 ;
        RECT 15.705 14.940 16.035 15.465 ;
        RECT 15.935 0.175 16.725 0.190 ;
        RECT 15.935 0.490 16.725 0.505 ;
        RECT 18.925 14.455 19.715 14.470 ;
        RECT 18.925 14.770 19.715 14.785 ;
        RECT 20.995 23.635 21.785 23.650 ;
        RECT 20.995 23.650 23.855 23.950 ;
        RECT 20.995 23.950 21.785 23.965 ;
        RECT 23.065 10.375 24.315 10.705 ;
        RECT 23.310 23.950 23.855 24.120 ;
        RECT 23.525 23.635 23.855 23.650 ;
        RECT 23.525 24.120 23.855 24.645 ;
        RECT 23.525 26.355 24.315 26.685 ;
        RECT 23.770 10.705 24.315 10.860 ;
        RECT 23.770 26.200 24.315 26.355 ;
        RECT 23.985 10.860 24.315 11.385 ;
        RECT 23.985 25.675 24.315 26.200 ;
        RECT 23.985 27.035 25.235 27.365 ;
        RECT 23.985 27.365 24.530 27.520 ;
        RECT 23.985 27.520 24.315 28.045 ;
        RECT 27.210 4.425 27.990 4.755 ;
        RECT 27.210 12.585 27.990 12.915 ;
        RECT 27.210 20.745 27.990 21.075 ;
        RECT 27.210 28.905 27.990 29.235 ;
        RECT 27.210 37.065 27.990 37.395 ;
        RECT 32.035 4.935 32.825 4.950 ;
        RECT 32.035 4.950 36.420 5.250 ;
        RECT 32.035 5.250 32.825 5.265 ;
        RECT 32.035 13.095 32.825 13.110 ;
        RECT 32.035 13.110 36.420 13.410 ;
        RECT 32.035 13.410 32.825 13.425 ;
        RECT 32.035 21.255 32.825 21.270 ;
        RECT 32.035 21.270 36.420 21.570 ;
        RECT 32.035 21.570 32.825 21.585 ;
        RECT 32.035 29.415 32.825 29.430 ;
        RECT 32.035 29.430 36.420 29.730 ;
        RECT 32.035 29.730 32.825 29.745 ;
        RECT 32.265 9.015 33.055 9.030 ;
        RECT 32.265 9.030 36.420 9.330 ;
        RECT 32.265 9.330 33.055 9.345 ;
        RECT 32.265 17.175 33.055 17.190 ;
        RECT 32.265 17.190 36.420 17.490 ;
        RECT 32.265 17.490 33.055 17.505 ;
        RECT 32.265 25.335 33.055 25.350 ;
        RECT 32.265 25.350 36.420 25.650 ;
        RECT 32.265 25.650 33.055 25.665 ;
        RECT 32.265 33.495 33.055 33.510 ;
        RECT 32.265 33.510 36.420 33.810 ;
        RECT 32.265 33.810 33.055 33.825 ;
  END
END rotlay_dp8

END LIBRARY
