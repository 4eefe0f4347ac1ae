VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rotlay_dp8
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  FOREIGN rotlay_dp8 0.000 0.000 ;
  SIZE 35.880 BY 37.740 ;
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
        RECT 35.500 4.950 35.880 5.250 ;
    END
  END Y[0]
  PIN Y[1]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 35.500 9.030 35.880 9.330 ;
    END
  END Y[1]
  PIN Y[2]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 35.500 13.110 35.880 13.410 ;
    END
  END Y[2]
  PIN Y[3]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 35.500 17.190 35.880 17.490 ;
    END
  END Y[3]
  PIN Y[4]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 35.500 21.270 35.880 21.570 ;
    END
  END Y[4]
  PIN Y[5]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 35.500 25.350 35.880 25.650 ;
    END
  END Y[5]
  PIN Y[6]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 35.500 29.430 35.880 29.730 ;
    END
  END Y[6]
  PIN Y[7]
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 35.500 33.510 35.880 33.810 ;
    END
  END Y[7]
  PIN S[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 5.220 0.000 5.360 0.410 ;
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
        RECT 19.480 0.000 19.620 0.410 ;
    END
  END SH[1]
  PIN SH[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 23.620 0.000 23.760 0.410 ;
    END
  END SH[2]
  PIN OE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.220 0.000 28.360 0.410 ;
    END
  END OE_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 4.350 35.880 4.830 ;
        RECT 0.000 12.510 35.880 12.990 ;
        RECT 0.000 20.670 35.880 21.150 ;
        RECT 0.000 28.830 35.880 29.310 ;
        RECT 0.000 36.990 35.880 37.470 ;
      LAYER met4 ;
        RECT 26.110 0.240 27.710 37.500 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.270 35.880 0.750 ;
        RECT 0.000 8.430 35.880 8.910 ;
        RECT 0.000 16.590 35.880 17.070 ;
        RECT 0.000 24.750 35.880 25.230 ;
        RECT 0.000 32.910 35.880 33.390 ;
      LAYER met4 ;
        RECT 8.170 0.240 9.770 37.500 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 0.000 0.270 35.880 37.470 ;
      LAYER met1 ;
        RECT 0.000 0.750 35.880 4.350 ;
        RECT 0.000 4.830 35.880 8.430 ;
        RECT 0.000 8.910 35.880 12.510 ;
        RECT 0.000 12.990 35.880 16.590 ;
        RECT 0.000 17.070 35.880 20.670 ;
        RECT 0.000 21.150 35.880 24.750 ;
        RECT 0.000 25.230 35.880 28.830 ;
        RECT 0.000 29.310 35.880 32.910 ;
        RECT 0.000 33.390 35.880 36.990 ;
      LAYER met2 ;
        RECT 3.310 4.915 4.050 5.285 ;
        RECT 3.310 8.995 4.050 9.365 ;
        RECT 3.310 13.075 4.050 13.445 ;
        RECT 3.310 17.155 4.050 17.525 ;
        RECT 3.310 21.235 4.050 21.605 ;
        RECT 3.310 25.315 4.050 25.685 ;
        RECT 3.310 29.395 4.050 29.765 ;
        RECT 3.310 33.475 4.050 33.845 ;
        RECT 3.320 6.640 3.580 7.300 ;
        RECT 3.320 10.040 3.580 10.700 ;
        RECT 3.320 14.800 3.580 15.460 ;
        RECT 3.320 18.200 3.580 18.860 ;
        RECT 3.320 22.960 3.580 23.620 ;
        RECT 3.320 26.360 3.580 27.020 ;
        RECT 3.320 31.120 3.580 31.780 ;
        RECT 3.320 34.520 3.580 35.180 ;
        RECT 3.380 5.285 3.520 6.640 ;
        RECT 3.380 9.365 3.520 10.040 ;
        RECT 3.380 13.445 3.520 14.800 ;
        RECT 3.380 17.525 3.520 18.200 ;
        RECT 3.380 21.605 3.520 22.960 ;
        RECT 3.380 25.685 3.520 26.360 ;
        RECT 3.380 29.765 3.520 31.120 ;
        RECT 3.380 33.845 3.520 34.520 ;
        RECT 4.470 3.580 4.730 4.240 ;
        RECT 4.470 6.640 4.730 6.960 ;
        RECT 4.470 10.380 4.730 10.700 ;
        RECT 4.470 14.800 5.190 15.120 ;
        RECT 4.470 18.540 5.190 18.860 ;
        RECT 4.470 22.960 5.190 23.280 ;
        RECT 4.470 26.700 5.190 27.020 ;
        RECT 4.470 31.120 5.190 31.440 ;
        RECT 4.470 34.860 5.190 35.180 ;
        RECT 4.530 4.240 4.670 6.640 ;
        RECT 4.530 6.960 4.670 10.380 ;
        RECT 4.530 10.700 4.670 14.800 ;
        RECT 4.530 15.120 4.670 18.540 ;
        RECT 4.530 18.860 4.670 22.960 ;
        RECT 4.530 23.280 4.670 26.700 ;
        RECT 4.530 27.020 4.670 31.120 ;
        RECT 4.530 31.440 4.670 34.860 ;
        RECT 4.930 1.540 5.360 2.110 ;
        RECT 4.930 2.110 5.190 2.200 ;
        RECT 4.930 2.560 5.190 2.880 ;
        RECT 4.990 2.880 5.130 11.400 ;
        RECT 4.990 11.400 5.420 12.060 ;
        RECT 4.990 12.060 5.360 12.650 ;
        RECT 5.160 13.440 5.420 14.100 ;
        RECT 5.160 19.560 5.420 20.220 ;
        RECT 5.160 21.600 5.420 22.260 ;
        RECT 5.160 27.720 5.420 28.380 ;
        RECT 5.160 29.760 5.420 30.420 ;
        RECT 5.220 0.410 5.360 1.540 ;
        RECT 5.220 12.650 5.360 13.440 ;
        RECT 5.220 20.220 5.360 21.600 ;
        RECT 5.220 28.380 5.360 29.760 ;
        RECT 5.620 10.040 6.810 10.045 ;
        RECT 5.620 10.045 6.340 10.360 ;
        RECT 5.620 18.200 6.810 18.205 ;
        RECT 5.620 18.205 6.340 18.520 ;
        RECT 5.620 26.360 6.810 26.365 ;
        RECT 5.620 26.365 6.340 26.680 ;
        RECT 5.620 34.520 6.810 34.525 ;
        RECT 5.620 34.525 6.340 34.840 ;
        RECT 6.070 5.595 6.810 5.965 ;
        RECT 6.070 9.675 6.810 10.040 ;
        RECT 6.070 13.755 6.810 14.125 ;
        RECT 6.070 17.835 6.810 18.200 ;
        RECT 6.070 21.915 6.810 22.285 ;
        RECT 6.070 25.995 6.810 26.360 ;
        RECT 6.070 30.075 6.810 30.445 ;
        RECT 6.070 34.155 6.810 34.520 ;
        RECT 6.080 6.980 6.800 7.300 ;
        RECT 6.080 15.140 6.800 15.460 ;
        RECT 6.080 23.300 6.800 23.620 ;
        RECT 6.080 31.460 6.800 31.780 ;
        RECT 6.140 5.965 6.280 6.980 ;
        RECT 6.140 14.125 6.280 15.140 ;
        RECT 6.140 22.285 6.280 23.300 ;
        RECT 6.140 30.445 6.280 31.460 ;
        RECT 6.530 6.275 7.270 6.645 ;
        RECT 6.530 10.355 7.270 10.725 ;
        RECT 6.530 14.435 7.270 14.805 ;
        RECT 6.530 18.515 7.270 18.885 ;
        RECT 6.530 22.595 7.270 22.965 ;
        RECT 6.530 26.675 7.270 27.045 ;
        RECT 6.530 30.755 7.270 31.125 ;
        RECT 6.530 34.835 7.270 35.205 ;
        RECT 6.540 10.725 7.260 11.040 ;
        RECT 6.540 18.885 7.260 19.200 ;
        RECT 6.540 27.045 7.260 27.360 ;
        RECT 6.540 35.205 7.260 35.520 ;
        RECT 7.920 6.980 8.180 7.640 ;
        RECT 7.920 9.700 8.180 10.360 ;
        RECT 7.920 15.140 8.180 15.800 ;
        RECT 7.920 17.860 8.180 18.520 ;
        RECT 7.920 23.300 8.180 23.960 ;
        RECT 7.920 26.020 8.180 26.680 ;
        RECT 7.920 31.460 8.180 32.120 ;
        RECT 7.920 34.180 8.180 34.840 ;
        RECT 7.980 7.640 8.120 9.700 ;
        RECT 7.980 15.800 8.120 17.860 ;
        RECT 7.980 23.960 8.120 26.020 ;
        RECT 7.980 32.120 8.120 34.180 ;
        RECT 8.585 0.370 9.355 0.650 ;
        RECT 8.585 8.530 9.355 8.810 ;
        RECT 8.585 16.690 9.355 16.970 ;
        RECT 8.585 24.850 9.355 25.130 ;
        RECT 8.585 33.010 9.355 33.290 ;
        RECT 9.290 6.955 10.030 7.325 ;
        RECT 9.290 11.035 10.030 11.405 ;
        RECT 9.290 15.115 10.030 15.485 ;
        RECT 9.290 19.195 10.030 19.565 ;
        RECT 9.290 23.275 10.030 23.645 ;
        RECT 9.290 27.355 10.030 27.725 ;
        RECT 9.290 31.435 10.030 31.805 ;
        RECT 9.290 35.515 10.030 35.885 ;
        RECT 9.300 7.325 9.560 7.640 ;
        RECT 9.300 10.040 9.560 10.700 ;
        RECT 9.300 15.485 9.560 15.800 ;
        RECT 9.300 18.200 9.560 18.860 ;
        RECT 9.300 23.645 9.560 23.960 ;
        RECT 9.300 26.360 9.560 27.020 ;
        RECT 9.300 31.805 9.560 32.120 ;
        RECT 9.300 34.520 9.560 35.180 ;
        RECT 9.360 10.700 9.500 11.035 ;
        RECT 9.360 18.860 9.500 19.195 ;
        RECT 9.360 27.020 9.500 27.355 ;
        RECT 9.360 35.180 9.500 35.515 ;
        RECT 9.750 7.975 10.490 8.345 ;
        RECT 9.750 13.075 10.490 13.445 ;
        RECT 9.750 16.135 10.490 16.505 ;
        RECT 9.750 21.235 10.490 21.605 ;
        RECT 9.750 24.295 10.490 24.665 ;
        RECT 9.750 29.395 10.490 29.765 ;
        RECT 9.750 32.455 10.490 32.825 ;
        RECT 9.750 34.495 10.490 34.865 ;
        RECT 10.220 1.880 10.480 2.540 ;
        RECT 10.220 7.660 10.480 7.975 ;
        RECT 10.220 9.360 10.480 9.680 ;
        RECT 10.220 11.400 10.480 11.720 ;
        RECT 10.220 15.820 10.480 16.135 ;
        RECT 10.220 17.520 10.480 17.840 ;
        RECT 10.220 19.560 10.480 19.880 ;
        RECT 10.220 23.980 10.480 24.295 ;
        RECT 10.220 25.680 10.480 26.000 ;
        RECT 10.220 27.720 10.480 28.040 ;
        RECT 10.220 32.140 10.480 32.455 ;
        RECT 10.220 33.840 10.480 34.160 ;
        RECT 10.220 35.880 10.480 36.200 ;
        RECT 10.280 0.410 10.420 1.880 ;
        RECT 10.280 8.345 10.420 9.360 ;
        RECT 10.280 11.720 10.420 13.075 ;
        RECT 10.280 16.505 10.420 17.520 ;
        RECT 10.280 19.880 10.420 21.235 ;
        RECT 10.280 24.665 10.420 25.680 ;
        RECT 10.280 28.040 10.420 29.395 ;
        RECT 10.280 32.825 10.420 33.840 ;
        RECT 10.280 34.865 10.420 35.880 ;
        RECT 10.680 3.920 11.400 4.240 ;
        RECT 10.740 4.240 10.880 10.380 ;
        RECT 10.740 10.380 11.170 11.040 ;
        RECT 10.740 11.040 11.110 14.460 ;
        RECT 10.740 14.460 11.170 15.120 ;
        RECT 10.740 15.120 10.880 18.540 ;
        RECT 10.740 18.540 11.170 19.200 ;
        RECT 10.740 19.200 11.110 22.620 ;
        RECT 10.740 22.620 11.170 23.280 ;
        RECT 10.740 23.280 10.880 26.700 ;
        RECT 10.740 26.700 11.170 27.360 ;
        RECT 10.740 27.360 11.110 30.780 ;
        RECT 10.740 30.780 11.170 31.440 ;
        RECT 10.740 31.440 10.880 34.860 ;
        RECT 10.740 34.860 11.170 35.090 ;
        RECT 10.910 35.090 11.170 35.520 ;
        RECT 11.130 7.975 11.410 9.025 ;
        RECT 11.130 16.135 11.410 17.185 ;
        RECT 11.130 24.295 11.410 25.345 ;
        RECT 11.130 32.455 11.410 33.505 ;
        RECT 11.830 3.580 12.090 4.240 ;
        RECT 11.830 5.960 12.090 6.620 ;
        RECT 11.830 10.720 12.090 11.380 ;
        RECT 11.830 14.120 12.090 14.780 ;
        RECT 11.830 18.880 12.090 19.540 ;
        RECT 11.830 22.280 12.090 22.940 ;
        RECT 11.830 27.040 12.090 27.700 ;
        RECT 11.830 30.440 12.090 31.100 ;
        RECT 11.830 35.200 12.090 35.860 ;
        RECT 11.890 4.240 12.030 5.960 ;
        RECT 11.890 6.620 12.030 10.720 ;
        RECT 11.890 11.380 12.030 14.120 ;
        RECT 11.890 14.780 12.030 18.880 ;
        RECT 11.890 19.540 12.030 22.280 ;
        RECT 11.890 22.940 12.030 27.040 ;
        RECT 11.890 27.700 12.030 30.440 ;
        RECT 11.890 31.100 12.030 35.200 ;
        RECT 12.510 34.495 13.250 34.865 ;
        RECT 12.520 7.320 12.780 7.980 ;
        RECT 12.520 33.500 12.780 33.820 ;
        RECT 12.580 7.980 12.720 33.500 ;
        RECT 12.580 33.820 12.720 34.495 ;
        RECT 12.980 6.640 13.240 7.300 ;
        RECT 12.980 10.040 13.240 10.700 ;
        RECT 13.040 7.300 13.180 10.040 ;
        RECT 13.200 13.075 13.480 14.125 ;
        RECT 13.200 21.235 13.480 22.285 ;
        RECT 13.200 29.395 13.480 30.445 ;
        RECT 13.210 12.080 13.930 12.400 ;
        RECT 13.210 20.240 13.930 20.560 ;
        RECT 13.210 28.400 13.930 28.720 ;
        RECT 13.440 2.560 13.700 3.220 ;
        RECT 13.440 6.300 13.700 6.960 ;
        RECT 13.500 3.220 13.640 6.300 ;
        RECT 13.660 13.075 13.940 14.125 ;
        RECT 13.660 21.235 13.940 22.285 ;
        RECT 13.660 29.395 13.940 30.445 ;
        RECT 13.730 12.400 13.870 13.075 ;
        RECT 13.730 20.560 13.870 21.235 ;
        RECT 13.730 28.720 13.870 29.395 ;
        RECT 14.360 3.580 14.620 4.240 ;
        RECT 14.360 5.960 14.620 6.620 ;
        RECT 14.360 6.980 14.620 7.640 ;
        RECT 14.360 9.700 14.620 10.360 ;
        RECT 14.360 15.140 14.620 15.800 ;
        RECT 14.360 17.860 14.620 18.520 ;
        RECT 14.360 23.300 14.620 23.960 ;
        RECT 14.360 26.020 14.620 26.680 ;
        RECT 14.360 31.460 14.620 32.120 ;
        RECT 14.360 34.180 14.620 34.840 ;
        RECT 14.420 4.240 14.560 5.960 ;
        RECT 14.420 7.640 14.560 9.700 ;
        RECT 14.420 10.360 14.560 15.140 ;
        RECT 14.420 15.800 14.560 17.860 ;
        RECT 14.420 18.520 14.560 23.300 ;
        RECT 14.420 23.960 14.560 26.020 ;
        RECT 14.420 26.680 14.560 31.460 ;
        RECT 14.420 32.120 14.560 34.180 ;
        RECT 14.820 2.900 15.080 3.560 ;
        RECT 14.820 10.720 15.080 11.040 ;
        RECT 14.820 14.120 15.080 14.780 ;
        RECT 14.820 18.880 15.080 19.200 ;
        RECT 14.820 22.280 15.080 22.940 ;
        RECT 14.820 27.040 15.080 27.360 ;
        RECT 14.820 30.440 15.080 31.100 ;
        RECT 14.820 35.200 15.080 35.860 ;
        RECT 14.880 3.560 15.020 10.720 ;
        RECT 14.880 11.040 15.020 14.120 ;
        RECT 14.880 14.780 15.020 18.880 ;
        RECT 14.880 19.200 15.020 22.280 ;
        RECT 14.880 22.940 15.020 27.040 ;
        RECT 14.880 27.360 15.020 30.440 ;
        RECT 14.880 31.100 15.020 35.200 ;
        RECT 15.050 1.880 15.480 2.110 ;
        RECT 15.050 2.110 15.310 2.540 ;
        RECT 15.280 11.740 15.540 12.400 ;
        RECT 15.280 33.500 16.000 33.820 ;
        RECT 15.280 34.180 15.540 34.840 ;
        RECT 15.340 0.410 15.480 1.880 ;
        RECT 15.340 12.400 15.480 33.500 ;
        RECT 15.340 33.820 15.480 34.180 ;
        RECT 15.730 27.015 16.470 27.385 ;
        RECT 16.190 4.575 16.930 4.945 ;
        RECT 16.200 19.900 16.460 20.560 ;
        RECT 16.200 21.600 16.460 22.260 ;
        RECT 16.260 4.945 16.400 19.900 ;
        RECT 16.260 20.560 16.400 21.600 ;
        RECT 16.260 22.260 16.400 27.015 ;
        RECT 16.660 10.720 16.920 11.380 ;
        RECT 16.660 17.520 16.920 18.180 ;
        RECT 16.660 18.880 16.920 19.540 ;
        RECT 16.660 25.680 16.920 26.340 ;
        RECT 16.660 27.040 16.920 27.700 ;
        RECT 16.660 33.840 16.920 34.500 ;
        RECT 16.720 11.380 16.860 17.520 ;
        RECT 16.720 19.540 16.860 25.680 ;
        RECT 16.720 27.700 16.860 33.840 ;
        RECT 17.350 7.660 17.610 8.320 ;
        RECT 17.350 13.100 17.610 13.760 ;
        RECT 17.350 15.820 17.610 16.480 ;
        RECT 17.350 21.260 17.610 21.580 ;
        RECT 17.350 23.980 17.610 24.640 ;
        RECT 17.350 29.420 17.610 29.740 ;
        RECT 17.410 8.320 17.550 13.100 ;
        RECT 17.410 16.480 17.550 21.260 ;
        RECT 17.410 24.640 17.550 29.420 ;
        RECT 17.580 6.980 18.300 7.300 ;
        RECT 17.580 15.140 18.300 15.460 ;
        RECT 17.580 23.300 18.300 23.620 ;
        RECT 18.040 2.560 18.300 3.220 ;
        RECT 18.040 10.040 18.300 10.360 ;
        RECT 18.040 18.200 18.300 18.520 ;
        RECT 18.040 26.360 18.300 26.680 ;
        RECT 18.040 31.460 18.760 31.780 ;
        RECT 18.040 34.520 18.760 34.840 ;
        RECT 18.100 3.220 18.240 6.980 ;
        RECT 18.100 7.300 18.240 10.040 ;
        RECT 18.100 10.360 18.240 15.140 ;
        RECT 18.100 15.460 18.240 18.200 ;
        RECT 18.100 18.520 18.240 23.300 ;
        RECT 18.100 23.620 18.240 26.360 ;
        RECT 18.100 26.680 18.240 31.460 ;
        RECT 18.100 31.780 18.240 34.520 ;
        RECT 18.500 5.280 18.760 5.940 ;
        RECT 18.500 29.420 18.760 30.420 ;
        RECT 18.500 30.780 19.220 31.100 ;
        RECT 18.560 5.940 18.700 29.420 ;
        RECT 18.950 4.575 19.690 4.945 ;
        RECT 18.950 18.175 19.230 19.225 ;
        RECT 18.950 25.655 19.230 26.705 ;
        RECT 18.950 27.015 19.690 27.385 ;
        RECT 18.960 3.580 19.220 4.240 ;
        RECT 18.960 5.960 19.220 6.620 ;
        RECT 18.960 10.720 19.220 11.380 ;
        RECT 18.960 14.120 19.220 14.780 ;
        RECT 18.960 19.225 19.220 19.880 ;
        RECT 18.960 22.280 19.220 22.940 ;
        RECT 18.960 27.385 19.220 27.700 ;
        RECT 18.960 35.200 19.220 35.860 ;
        RECT 19.020 4.240 19.160 4.575 ;
        RECT 19.020 4.945 19.160 5.960 ;
        RECT 19.020 6.620 19.160 10.720 ;
        RECT 19.020 11.380 19.160 14.120 ;
        RECT 19.020 19.880 19.160 22.280 ;
        RECT 19.020 22.940 19.160 25.655 ;
        RECT 19.020 27.700 19.160 30.780 ;
        RECT 19.020 31.100 19.160 35.200 ;
        RECT 19.190 1.880 19.620 2.110 ;
        RECT 19.190 2.110 19.450 2.540 ;
        RECT 19.420 11.740 19.680 12.400 ;
        RECT 19.420 25.340 19.680 25.660 ;
        RECT 19.420 26.020 19.680 26.680 ;
        RECT 19.480 0.410 19.620 1.880 ;
        RECT 19.480 12.400 19.620 25.340 ;
        RECT 19.480 25.660 19.620 26.020 ;
        RECT 19.880 16.160 20.140 16.480 ;
        RECT 19.880 29.420 20.140 29.740 ;
        RECT 19.940 16.480 20.080 29.420 ;
        RECT 20.330 17.495 20.610 18.545 ;
        RECT 20.340 2.560 20.600 3.220 ;
        RECT 20.340 14.460 20.600 15.120 ;
        RECT 20.340 18.880 20.600 19.200 ;
        RECT 20.340 33.500 21.060 33.820 ;
        RECT 20.400 3.220 20.540 14.460 ;
        RECT 20.400 15.120 20.540 17.495 ;
        RECT 20.400 19.200 20.540 33.500 ;
        RECT 20.790 26.335 21.070 27.385 ;
        RECT 20.800 10.720 21.060 11.380 ;
        RECT 20.800 25.680 21.520 26.000 ;
        RECT 20.860 11.380 21.000 25.680 ;
        RECT 21.250 26.335 21.530 27.385 ;
        RECT 21.260 30.780 21.520 31.440 ;
        RECT 21.260 34.520 21.520 35.180 ;
        RECT 21.320 27.385 21.460 30.780 ;
        RECT 21.320 31.440 21.460 34.520 ;
        RECT 21.490 7.660 21.750 8.320 ;
        RECT 21.490 21.260 21.750 21.580 ;
        RECT 21.550 8.320 21.690 21.260 ;
        RECT 21.720 6.980 22.440 7.300 ;
        RECT 21.950 13.100 22.210 13.420 ;
        RECT 21.950 29.420 22.210 29.740 ;
        RECT 22.010 13.420 22.150 29.420 ;
        RECT 22.180 2.560 22.440 3.220 ;
        RECT 22.180 10.040 22.440 10.360 ;
        RECT 22.240 3.220 22.380 6.980 ;
        RECT 22.240 7.300 22.380 10.040 ;
        RECT 22.630 22.595 22.910 23.645 ;
        RECT 22.640 5.280 22.900 5.940 ;
        RECT 22.640 21.260 22.900 22.260 ;
        RECT 22.640 27.040 22.900 27.700 ;
        RECT 22.640 30.780 22.900 31.100 ;
        RECT 22.640 35.200 23.360 35.520 ;
        RECT 22.700 5.940 22.840 21.260 ;
        RECT 22.700 23.645 22.840 27.040 ;
        RECT 22.700 27.700 22.840 30.780 ;
        RECT 22.700 31.100 22.840 35.200 ;
        RECT 23.100 3.580 23.360 4.240 ;
        RECT 23.100 5.960 23.360 6.620 ;
        RECT 23.100 10.720 23.360 11.380 ;
        RECT 23.100 14.120 23.360 14.780 ;
        RECT 23.100 18.880 23.360 19.540 ;
        RECT 23.100 19.900 23.360 20.560 ;
        RECT 23.100 33.500 23.820 33.820 ;
        RECT 23.160 4.240 23.300 5.960 ;
        RECT 23.160 6.620 23.300 10.720 ;
        RECT 23.160 11.380 23.300 14.120 ;
        RECT 23.160 14.780 23.300 18.880 ;
        RECT 23.160 20.560 23.300 33.500 ;
        RECT 23.330 1.880 23.760 2.110 ;
        RECT 23.330 2.110 23.590 2.540 ;
        RECT 23.620 0.410 23.760 1.880 ;
        RECT 23.780 22.595 24.520 22.965 ;
        RECT 23.790 2.560 24.050 3.220 ;
        RECT 23.850 3.220 23.990 22.595 ;
        RECT 26.525 4.450 27.295 4.730 ;
        RECT 26.525 12.610 27.295 12.890 ;
        RECT 26.525 20.770 27.295 21.050 ;
        RECT 26.525 28.930 27.295 29.210 ;
        RECT 26.525 37.090 27.295 37.370 ;
        RECT 27.470 3.580 27.730 4.240 ;
        RECT 27.470 5.960 27.730 6.620 ;
        RECT 27.470 10.720 27.730 11.380 ;
        RECT 27.470 14.120 27.730 14.780 ;
        RECT 27.470 18.880 27.730 19.540 ;
        RECT 27.470 22.280 27.730 22.940 ;
        RECT 27.470 27.040 27.730 27.700 ;
        RECT 27.470 30.440 27.730 31.100 ;
        RECT 27.470 35.200 27.730 35.860 ;
        RECT 27.530 4.240 27.670 5.960 ;
        RECT 27.530 6.620 27.670 10.720 ;
        RECT 27.530 11.380 27.670 14.120 ;
        RECT 27.530 14.780 27.670 18.880 ;
        RECT 27.530 19.540 27.670 22.280 ;
        RECT 27.530 22.940 27.670 27.040 ;
        RECT 27.530 27.700 27.670 30.440 ;
        RECT 27.530 31.100 27.670 35.200 ;
        RECT 28.160 1.540 28.880 1.860 ;
        RECT 28.220 0.410 28.360 1.540 ;
        RECT 28.850 5.620 29.110 6.280 ;
        RECT 28.850 6.980 29.110 7.640 ;
        RECT 28.850 10.040 29.110 10.700 ;
        RECT 28.850 11.400 29.110 12.060 ;
        RECT 28.850 13.780 29.110 14.440 ;
        RECT 28.850 15.140 29.110 15.800 ;
        RECT 28.850 18.200 29.110 18.860 ;
        RECT 28.850 19.560 29.110 20.220 ;
        RECT 28.850 21.940 29.110 22.600 ;
        RECT 28.850 23.300 29.110 23.960 ;
        RECT 28.850 26.360 29.110 27.020 ;
        RECT 28.850 27.720 29.110 28.380 ;
        RECT 28.850 30.100 29.110 30.760 ;
        RECT 28.850 31.460 29.110 32.120 ;
        RECT 28.850 34.520 29.110 35.180 ;
        RECT 28.850 35.880 29.110 36.540 ;
        RECT 28.910 6.280 29.050 6.980 ;
        RECT 28.910 10.700 29.050 11.400 ;
        RECT 28.910 14.440 29.050 15.140 ;
        RECT 28.910 18.860 29.050 19.560 ;
        RECT 28.910 22.600 29.050 23.300 ;
        RECT 28.910 27.020 29.050 27.720 ;
        RECT 28.910 30.760 29.050 31.460 ;
        RECT 28.910 35.180 29.050 35.880 ;
        RECT 29.760 4.915 30.500 5.285 ;
        RECT 29.760 13.075 30.500 13.445 ;
        RECT 29.760 21.235 30.500 21.605 ;
        RECT 29.760 29.395 30.500 29.765 ;
        RECT 29.770 6.980 30.030 7.640 ;
        RECT 29.770 15.140 30.030 15.800 ;
        RECT 29.770 23.300 30.030 23.960 ;
        RECT 29.770 31.460 30.030 32.120 ;
        RECT 29.830 5.285 29.970 6.980 ;
        RECT 29.830 13.445 29.970 15.140 ;
        RECT 29.830 21.605 29.970 23.300 ;
        RECT 29.830 29.765 29.970 31.460 ;
        RECT 30.910 8.995 31.650 9.365 ;
        RECT 30.910 17.155 31.650 17.525 ;
        RECT 30.910 25.315 31.650 25.685 ;
        RECT 30.910 33.475 31.650 33.845 ;
        RECT 30.920 10.040 31.180 10.700 ;
        RECT 30.920 18.200 31.180 18.860 ;
        RECT 30.920 26.360 31.180 27.020 ;
        RECT 30.920 34.520 31.180 35.180 ;
        RECT 30.980 9.365 31.120 10.040 ;
        RECT 30.980 17.525 31.120 18.200 ;
        RECT 30.980 25.685 31.120 26.360 ;
        RECT 30.980 33.845 31.120 34.520 ;
      LAYER met3 ;
        RECT 0.380 4.950 4.075 5.250 ;
        RECT 0.380 5.630 6.835 5.930 ;
        RECT 0.380 6.310 7.295 6.610 ;
        RECT 0.380 6.990 10.055 7.290 ;
        RECT 0.380 9.030 4.075 9.330 ;
        RECT 0.380 9.710 6.835 10.010 ;
        RECT 0.380 10.390 7.295 10.690 ;
        RECT 0.380 11.070 10.055 11.370 ;
        RECT 0.380 13.110 4.075 13.410 ;
        RECT 0.380 13.790 6.835 14.090 ;
        RECT 0.380 14.470 7.295 14.770 ;
        RECT 0.380 15.150 10.055 15.450 ;
        RECT 0.380 17.190 4.075 17.490 ;
        RECT 0.380 17.870 6.835 18.170 ;
        RECT 0.380 18.550 7.295 18.850 ;
        RECT 0.380 19.230 10.055 19.530 ;
        RECT 0.380 21.270 4.075 21.570 ;
        RECT 0.380 21.950 6.835 22.250 ;
        RECT 0.380 22.630 7.295 22.930 ;
        RECT 0.380 23.310 10.055 23.610 ;
        RECT 0.380 25.350 4.075 25.650 ;
        RECT 0.380 26.030 6.835 26.330 ;
        RECT 0.380 26.710 7.295 27.010 ;
        RECT 0.380 27.390 10.055 27.690 ;
        RECT 0.380 29.430 4.075 29.730 ;
        RECT 0.380 30.110 6.835 30.410 ;
        RECT 0.380 30.790 7.295 31.090 ;
        RECT 0.380 31.470 10.055 31.770 ;
        RECT 0.380 33.510 4.075 33.810 ;
        RECT 0.380 34.190 6.835 34.490 ;
        RECT 0.380 34.870 7.295 35.170 ;
        RECT 0.380 35.550 10.055 35.850 ;
        RECT 3.285 4.935 4.075 4.950 ;
        RECT 3.285 5.250 4.075 5.265 ;
        RECT 3.285 9.015 4.075 9.030 ;
        RECT 3.285 9.330 4.075 9.345 ;
        RECT 3.285 13.095 4.075 13.110 ;
        RECT 3.285 13.410 4.075 13.425 ;
        RECT 3.285 17.175 4.075 17.190 ;
        RECT 3.285 17.490 4.075 17.505 ;
        RECT 3.285 21.255 4.075 21.270 ;
        RECT 3.285 21.570 4.075 21.585 ;
        RECT 3.285 25.335 4.075 25.350 ;
        RECT 3.285 25.650 4.075 25.665 ;
        RECT 3.285 29.415 4.075 29.430 ;
        RECT 3.285 29.730 4.075 29.745 ;
        RECT 3.285 33.495 4.075 33.510 ;
        RECT 3.285 33.810 4.075 33.825 ;
        RECT 6.045 5.615 6.835 5.630 ;
        RECT 6.045 5.930 6.835 5.945 ;
        RECT 6.045 9.695 6.835 9.710 ;
        RECT 6.045 10.010 6.835 10.025 ;
        RECT 6.045 13.775 6.835 13.790 ;
        RECT 6.045 14.090 6.835 14.105 ;
        RECT 6.045 17.855 6.835 17.870 ;
        RECT 6.045 18.170 6.835 18.185 ;
        RECT 6.045 21.935 6.835 21.950 ;
        RECT 6.045 22.250 6.835 22.265 ;
        RECT 6.045 26.015 6.835 26.030 ;
        RECT 6.045 26.330 6.835 26.345 ;
        RECT 6.045 30.095 6.835 30.110 ;
        RECT 6.045 30.410 6.835 30.425 ;
        RECT 6.045 34.175 6.835 34.190 ;
        RECT 6.045 34.490 6.835 34.505 ;
        RECT 6.505 6.295 7.295 6.310 ;
        RECT 6.505 6.610 7.295 6.625 ;
        RECT 6.505 10.375 7.295 10.390 ;
        RECT 6.505 10.690 7.295 10.705 ;
        RECT 6.505 14.455 7.295 14.470 ;
        RECT 6.505 14.770 7.295 14.785 ;
        RECT 6.505 18.535 7.295 18.550 ;
        RECT 6.505 18.850 7.295 18.865 ;
        RECT 6.505 22.615 7.295 22.630 ;
        RECT 6.505 22.930 7.295 22.945 ;
        RECT 6.505 26.695 7.295 26.710 ;
        RECT 6.505 27.010 7.295 27.025 ;
        RECT 6.505 30.775 7.295 30.790 ;
        RECT 6.505 31.090 7.295 31.105 ;
        RECT 6.505 34.855 7.295 34.870 ;
        RECT 6.505 35.170 7.295 35.185 ;
        RECT 8.580 0.345 9.360 0.675 ;
        RECT 8.580 8.505 9.360 8.835 ;
        RECT 8.580 16.665 9.360 16.995 ;
        RECT 8.580 24.825 9.360 25.155 ;
        RECT 8.580 32.985 9.360 33.315 ;
        RECT 9.265 6.975 10.055 6.990 ;
        RECT 9.265 7.290 10.055 7.305 ;
        RECT 9.265 11.055 10.055 11.070 ;
        RECT 9.265 11.370 10.055 11.385 ;
        RECT 9.265 15.135 10.055 15.150 ;
        RECT 9.265 15.450 10.055 15.465 ;
        RECT 9.265 19.215 10.055 19.230 ;
        RECT 9.265 19.530 10.055 19.545 ;
        RECT 9.265 23.295 10.055 23.310 ;
        RECT 9.265 23.610 10.055 23.625 ;
        RECT 9.265 27.375 10.055 27.390 ;
        RECT 9.265 27.690 10.055 27.705 ;
        RECT 9.265 31.455 10.055 31.470 ;
        RECT 9.265 31.770 10.055 31.785 ;
        RECT 9.265 35.535 10.055 35.550 ;
        RECT 9.265 35.850 10.055 35.865 ;
        RECT 9.725 7.995 10.515 8.010 ;
        RECT 9.725 8.010 11.435 8.310 ;
        RECT 9.725 8.310 10.515 8.325 ;
        RECT 9.725 13.095 10.515 13.110 ;
        RECT 9.725 13.110 13.965 13.410 ;
        RECT 9.725 13.410 10.515 13.425 ;
        RECT 9.725 16.155 10.515 16.170 ;
        RECT 9.725 16.170 11.435 16.470 ;
        RECT 9.725 16.470 10.515 16.485 ;
        RECT 9.725 21.255 10.515 21.270 ;
        RECT 9.725 21.270 13.965 21.570 ;
        RECT 9.725 21.570 10.515 21.585 ;
        RECT 9.725 24.315 10.515 24.330 ;
        RECT 9.725 24.330 11.435 24.630 ;
        RECT 9.725 24.630 10.515 24.645 ;
        RECT 9.725 29.415 10.515 29.430 ;
        RECT 9.725 29.430 13.965 29.730 ;
        RECT 9.725 29.730 10.515 29.745 ;
        RECT 9.725 32.475 10.515 32.490 ;
        RECT 9.725 32.490 11.435 32.790 ;
        RECT 9.725 32.790 10.515 32.805 ;
        RECT 9.725 34.515 10.515 34.530 ;
        RECT 9.725 34.530 13.275 34.830 ;
        RECT 9.725 34.830 10.515 34.845 ;
        RECT 11.105 7.995 11.435 8.010 ;
        RECT 11.105 8.310 11.435 9.005 ;
        RECT 11.105 16.155 11.435 16.170 ;
        RECT 11.105 16.470 11.435 17.165 ;
        RECT 11.105 24.315 11.435 24.330 ;
        RECT 11.105 24.630 11.435 25.325 ;
        RECT 11.105 32.475 11.435 32.490 ;
        RECT 11.105 32.790 11.435 33.485 ;
        RECT 12.485 34.515 13.275 34.530 ;
        RECT 12.485 34.830 13.275 34.845 ;
        RECT 13.175 13.095 13.965 13.110 ;
        RECT 13.175 13.410 13.965 14.105 ;
        RECT 13.175 21.255 13.965 21.270 ;
        RECT 13.175 21.570 13.965 22.265 ;
        RECT 13.175 29.415 13.965 29.430 ;
        RECT 13.175 29.730 13.965 30.425 ;
        RECT 15.705 27.035 16.495 27.050 ;
        RECT 15.705 27.050 19.715 27.350 ;
        RECT 15.705 27.350 16.495 27.365 ;
        RECT 16.165 4.595 16.955 4.610 ;
        RECT 16.165 4.610 19.715 4.910 ;
        RECT 16.165 4.910 16.955 4.925 ;
        RECT 18.925 4.595 19.715 4.610 ;
        RECT 18.925 4.910 19.715 4.925 ;
        RECT 18.925 18.195 19.255 18.210 ;
        RECT 18.925 18.210 20.635 18.510 ;
        RECT 18.925 18.510 19.255 19.205 ;
        RECT 18.925 25.675 19.255 26.370 ;
        RECT 18.925 26.370 21.555 26.670 ;
        RECT 18.925 26.670 19.255 26.685 ;
        RECT 18.925 27.035 19.715 27.050 ;
        RECT 18.925 27.350 19.715 27.365 ;
        RECT 20.305 17.515 20.635 18.210 ;
        RECT 20.305 18.510 20.635 18.525 ;
        RECT 20.765 26.355 21.555 26.370 ;
        RECT 20.765 26.670 21.555 27.365 ;
        RECT 22.605 22.615 22.935 22.630 ;
        RECT 22.605 22.630 24.545 22.930 ;
        RECT 22.605 22.930 22.935 23.625 ;
        RECT 23.755 22.615 24.545 22.630 ;
        RECT 23.755 22.930 24.545 22.945 ;
        RECT 26.520 4.425 27.300 4.755 ;
        RECT 26.520 12.585 27.300 12.915 ;
        RECT 26.520 20.745 27.300 21.075 ;
        RECT 26.520 28.905 27.300 29.235 ;
        RECT 26.520 37.065 27.300 37.395 ;
        RECT 29.735 4.935 30.525 4.950 ;
        RECT 29.735 4.950 35.500 5.250 ;
        RECT 29.735 5.250 30.525 5.265 ;
        RECT 29.735 13.095 30.525 13.110 ;
        RECT 29.735 13.110 35.500 13.410 ;
        RECT 29.735 13.410 30.525 13.425 ;
        RECT 29.735 21.255 30.525 21.270 ;
        RECT 29.735 21.270 35.500 21.570 ;
        RECT 29.735 21.570 30.525 21.585 ;
        RECT 29.735 29.415 30.525 29.430 ;
        RECT 29.735 29.430 35.500 29.730 ;
        RECT 29.735 29.730 30.525 29.745 ;
        RECT 30.885 9.015 31.675 9.030 ;
        RECT 30.885 9.030 35.500 9.330 ;
        RECT 30.885 9.330 31.675 9.345 ;
        RECT 30.885 17.175 31.675 17.190 ;
        RECT 30.885 17.190 35.500 17.490 ;
        RECT 30.885 17.490 31.675 17.505 ;
        RECT 30.885 25.335 31.675 25.350 ;
        RECT 30.885 25.350 35.500 25.650 ;
        RECT 30.885 25.650 31.675 25.665 ;
        RECT 30.885 33.495 31.675 33.510 ;
        RECT 30.885 33.510 35.500 33.810 ;
        RECT 30.885 33.810 31.675 33.825 ;
  END
END rotlay_dp8

END LIBRARY
