VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__adder8d
  CLASS BLOCK ;
  FOREIGN nt_dcv__adder8d 0 0 ;
  ORIGIN 0 0 ;
  SIZE 121.900 BY 2.380 ;
  SYMMETRY X ;
  PIN A[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.085 0.080 11.835 0.410 ;
    END
  END A[0]
  PIN A[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 19.265 0.080 27.015 0.410 ;
    END
  END A[1]
  PIN A[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 34.445 0.080 42.195 0.410 ;
    END
  END A[2]
  PIN A[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 49.625 0.080 57.375 0.410 ;
    END
  END A[3]
  PIN A[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 64.805 0.080 72.555 0.410 ;
    END
  END A[4]
  PIN A[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 79.985 0.080 87.735 0.410 ;
    END
  END A[5]
  PIN A[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 95.165 0.080 102.915 0.410 ;
    END
  END A[6]
  PIN A[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 110.345 0.080 118.095 0.410 ;
    END
  END A[7]
  PIN A_N[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.365 0.710 12.305 1.040 ;
    END
  END A_N[0]
  PIN A_N[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 17.545 0.710 27.485 1.040 ;
    END
  END A_N[1]
  PIN A_N[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 32.725 0.710 42.665 1.040 ;
    END
  END A_N[2]
  PIN A_N[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 47.905 0.710 57.845 1.040 ;
    END
  END A_N[3]
  PIN A_N[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 63.085 0.710 73.025 1.040 ;
    END
  END A_N[4]
  PIN A_N[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 78.265 0.710 88.205 1.040 ;
    END
  END A_N[5]
  PIN A_N[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 93.445 0.710 103.385 1.040 ;
    END
  END A_N[6]
  PIN A_N[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 108.625 0.710 118.565 1.040 ;
    END
  END A_N[7]
  PIN B[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.490 1.340 9.270 1.670 ;
    END
  END B[0]
  PIN B[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 21.670 1.340 24.450 1.670 ;
    END
  END B[1]
  PIN B[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 36.850 1.340 39.630 1.670 ;
    END
  END B[2]
  PIN B[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 52.030 1.340 54.810 1.670 ;
    END
  END B[3]
  PIN B[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 67.210 1.340 69.990 1.670 ;
    END
  END B[4]
  PIN B[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 82.390 1.340 85.170 1.670 ;
    END
  END B[5]
  PIN B[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 97.570 1.340 100.350 1.670 ;
    END
  END B[6]
  PIN B[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 112.750 1.340 115.530 1.670 ;
    END
  END B[7]
  PIN B_N[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 7.675 1.970 14.410 2.300 ;
    END
  END B_N[0]
  PIN B_N[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 22.855 1.970 29.590 2.300 ;
    END
  END B_N[1]
  PIN B_N[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 38.035 1.970 44.770 2.300 ;
    END
  END B_N[2]
  PIN B_N[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 53.215 1.970 59.950 2.300 ;
    END
  END B_N[3]
  PIN B_N[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 68.395 1.970 75.130 2.300 ;
    END
  END B_N[4]
  PIN B_N[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 83.575 1.970 90.310 2.300 ;
    END
  END B_N[5]
  PIN B_N[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 98.755 1.970 105.490 2.300 ;
    END
  END B_N[6]
  PIN B_N[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 113.935 1.970 120.670 2.300 ;
    END
  END B_N[7]
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.450 0.280 2.590 ;
    END
  END CI
  PIN CI_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 0.000 -0.210 0.280 -0.070 ;
    END
  END CI_N
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 121.620 2.450 121.900 2.590 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 121.620 -0.210 121.900 -0.070 ;
    END
  END CO_N
  PIN S[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.505 1.340 3.235 1.670 ;
    END
  END S[0]
  PIN S[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 17.685 1.340 18.415 1.670 ;
    END
  END S[1]
  PIN S[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 32.865 1.340 33.595 1.670 ;
    END
  END S[2]
  PIN S[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.045 1.340 48.775 1.670 ;
    END
  END S[3]
  PIN S[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 63.225 1.340 63.955 1.670 ;
    END
  END S[4]
  PIN S[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 78.405 1.340 79.135 1.670 ;
    END
  END S[5]
  PIN S[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 93.585 1.340 94.315 1.670 ;
    END
  END S[6]
  PIN S[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 108.765 1.340 109.495 1.670 ;
    END
  END S[7]
  PIN S_N[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.545 1.340 4.275 1.670 ;
    END
  END S_N[0]
  PIN S_N[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 18.725 1.340 19.455 1.670 ;
    END
  END S_N[1]
  PIN S_N[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 33.905 1.340 34.635 1.670 ;
    END
  END S_N[2]
  PIN S_N[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 49.085 1.340 49.815 1.670 ;
    END
  END S_N[3]
  PIN S_N[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 64.265 1.340 64.995 1.670 ;
    END
  END S_N[4]
  PIN S_N[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 79.445 1.340 80.175 1.670 ;
    END
  END S_N[5]
  PIN S_N[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 94.625 1.340 95.355 1.670 ;
    END
  END S_N[6]
  PIN S_N[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 109.805 1.340 110.535 1.670 ;
    END
  END S_N[7]
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 121.900 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 121.900 0.240 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 121.900 2.380 ;
      LAYER met1 ;
        RECT 0.000 0.240 121.900 2.140 ;
      LAYER met2 ;
        RECT 2.400 0.715 2.660 0.735 ;
        RECT 2.345 0.735 2.715 1.015 ;
        RECT 2.400 1.015 2.660 1.035 ;
        RECT 17.580 0.715 17.840 0.735 ;
        RECT 17.525 0.735 17.895 1.015 ;
        RECT 17.580 1.015 17.840 1.035 ;
        RECT 32.760 0.715 33.020 0.735 ;
        RECT 32.705 0.735 33.075 1.015 ;
        RECT 32.760 1.015 33.020 1.035 ;
        RECT 47.940 0.715 48.200 0.735 ;
        RECT 47.885 0.735 48.255 1.015 ;
        RECT 47.940 1.015 48.200 1.035 ;
        RECT 63.120 0.715 63.380 0.735 ;
        RECT 63.065 0.735 63.435 1.015 ;
        RECT 63.120 1.015 63.380 1.035 ;
        RECT 78.300 0.715 78.560 0.735 ;
        RECT 78.245 0.735 78.615 1.015 ;
        RECT 78.300 1.015 78.560 1.035 ;
        RECT 93.480 0.715 93.740 0.735 ;
        RECT 93.425 0.735 93.795 1.015 ;
        RECT 93.480 1.015 93.740 1.035 ;
        RECT 108.660 0.715 108.920 0.735 ;
        RECT 108.605 0.735 108.975 1.015 ;
        RECT 108.660 1.015 108.920 1.035 ;
        RECT 4.065 0.105 4.435 0.385 ;
        RECT 4.180 0.385 4.320 0.725 ;
        RECT 4.120 0.725 4.380 1.045 ;
        RECT 19.245 0.105 19.615 0.385 ;
        RECT 19.360 0.385 19.500 0.725 ;
        RECT 19.300 0.725 19.560 1.045 ;
        RECT 34.425 0.105 34.795 0.385 ;
        RECT 34.540 0.385 34.680 0.725 ;
        RECT 34.480 0.725 34.740 1.045 ;
        RECT 49.605 0.105 49.975 0.385 ;
        RECT 49.720 0.385 49.860 0.725 ;
        RECT 49.660 0.725 49.920 1.045 ;
        RECT 64.785 0.105 65.155 0.385 ;
        RECT 64.900 0.385 65.040 0.725 ;
        RECT 64.840 0.725 65.100 1.045 ;
        RECT 79.965 0.105 80.335 0.385 ;
        RECT 80.080 0.385 80.220 0.725 ;
        RECT 80.020 0.725 80.280 1.045 ;
        RECT 95.145 0.105 95.515 0.385 ;
        RECT 95.260 0.385 95.400 0.725 ;
        RECT 95.200 0.725 95.460 1.045 ;
        RECT 110.325 0.105 110.695 0.385 ;
        RECT 110.440 0.385 110.580 0.725 ;
        RECT 110.380 0.725 110.640 1.045 ;
        RECT 11.485 0.105 11.855 0.385 ;
        RECT 11.600 0.385 11.740 0.860 ;
        RECT 11.540 0.860 11.800 1.180 ;
        RECT 11.955 0.735 12.325 1.015 ;
        RECT 12.010 1.015 12.270 1.180 ;
        RECT 0.280 -0.210 12.680 -0.070 ;
        RECT 7.135 -0.070 7.275 0.770 ;
        RECT 12.540 -0.070 12.680 0.860 ;
        RECT 7.075 0.770 7.335 1.090 ;
        RECT 12.480 0.860 12.740 1.180 ;
        RECT 26.665 0.105 27.035 0.385 ;
        RECT 26.780 0.385 26.920 0.860 ;
        RECT 26.720 0.860 26.980 1.180 ;
        RECT 27.135 0.735 27.505 1.015 ;
        RECT 27.190 1.015 27.450 1.180 ;
        RECT 41.845 0.105 42.215 0.385 ;
        RECT 41.960 0.385 42.100 0.860 ;
        RECT 41.900 0.860 42.160 1.180 ;
        RECT 42.315 0.735 42.685 1.015 ;
        RECT 42.370 1.015 42.630 1.180 ;
        RECT 57.025 0.105 57.395 0.385 ;
        RECT 57.140 0.385 57.280 0.860 ;
        RECT 57.080 0.860 57.340 1.180 ;
        RECT 57.495 0.735 57.865 1.015 ;
        RECT 57.550 1.015 57.810 1.180 ;
        RECT 72.205 0.105 72.575 0.385 ;
        RECT 72.320 0.385 72.460 0.860 ;
        RECT 72.260 0.860 72.520 1.180 ;
        RECT 72.675 0.735 73.045 1.015 ;
        RECT 72.730 1.015 72.990 1.180 ;
        RECT 87.385 0.105 87.755 0.385 ;
        RECT 87.500 0.385 87.640 0.860 ;
        RECT 87.440 0.860 87.700 1.180 ;
        RECT 87.855 0.735 88.225 1.015 ;
        RECT 87.910 1.015 88.170 1.180 ;
        RECT 102.565 0.105 102.935 0.385 ;
        RECT 102.680 0.385 102.820 0.860 ;
        RECT 102.620 0.860 102.880 1.180 ;
        RECT 103.035 0.735 103.405 1.015 ;
        RECT 103.090 1.015 103.350 1.180 ;
        RECT 117.745 0.105 118.115 0.385 ;
        RECT 117.860 0.385 118.000 0.860 ;
        RECT 117.800 0.860 118.060 1.180 ;
        RECT 118.215 0.735 118.585 1.015 ;
        RECT 118.270 1.015 118.530 1.180 ;
        RECT 14.770 -0.210 27.860 -0.070 ;
        RECT 22.315 -0.070 22.455 0.770 ;
        RECT 27.720 -0.070 27.860 0.860 ;
        RECT 22.255 0.770 22.515 1.090 ;
        RECT 27.660 0.860 27.920 1.180 ;
        RECT 14.770 -0.070 14.910 1.280 ;
        RECT 14.710 1.280 14.970 1.600 ;
        RECT 29.950 -0.210 43.040 -0.070 ;
        RECT 37.495 -0.070 37.635 0.770 ;
        RECT 42.900 -0.070 43.040 0.860 ;
        RECT 37.435 0.770 37.695 1.090 ;
        RECT 42.840 0.860 43.100 1.180 ;
        RECT 29.950 -0.070 30.090 1.280 ;
        RECT 29.890 1.280 30.150 1.600 ;
        RECT 45.130 -0.210 58.220 -0.070 ;
        RECT 52.675 -0.070 52.815 0.770 ;
        RECT 58.080 -0.070 58.220 0.860 ;
        RECT 52.615 0.770 52.875 1.090 ;
        RECT 58.020 0.860 58.280 1.180 ;
        RECT 45.130 -0.070 45.270 1.280 ;
        RECT 45.070 1.280 45.330 1.600 ;
        RECT 60.310 -0.210 73.400 -0.070 ;
        RECT 67.855 -0.070 67.995 0.770 ;
        RECT 73.260 -0.070 73.400 0.860 ;
        RECT 67.795 0.770 68.055 1.090 ;
        RECT 73.200 0.860 73.460 1.180 ;
        RECT 60.310 -0.070 60.450 1.280 ;
        RECT 60.250 1.280 60.510 1.600 ;
        RECT 75.490 -0.210 88.580 -0.070 ;
        RECT 83.035 -0.070 83.175 0.770 ;
        RECT 88.440 -0.070 88.580 0.860 ;
        RECT 82.975 0.770 83.235 1.090 ;
        RECT 88.380 0.860 88.640 1.180 ;
        RECT 75.490 -0.070 75.630 1.280 ;
        RECT 75.430 1.280 75.690 1.600 ;
        RECT 90.670 -0.210 103.760 -0.070 ;
        RECT 98.215 -0.070 98.355 0.770 ;
        RECT 103.620 -0.070 103.760 0.860 ;
        RECT 98.155 0.770 98.415 1.090 ;
        RECT 103.560 0.860 103.820 1.180 ;
        RECT 90.670 -0.070 90.810 1.280 ;
        RECT 90.610 1.280 90.870 1.600 ;
        RECT 105.850 -0.210 118.940 -0.070 ;
        RECT 113.395 -0.070 113.535 0.770 ;
        RECT 118.800 -0.070 118.940 0.860 ;
        RECT 113.335 0.770 113.595 1.090 ;
        RECT 118.740 0.860 119.000 1.180 ;
        RECT 105.850 -0.070 105.990 1.280 ;
        RECT 105.790 1.280 106.050 1.600 ;
        RECT 121.030 -0.210 121.620 -0.070 ;
        RECT 121.030 -0.070 121.170 1.280 ;
        RECT 120.970 1.280 121.230 1.600 ;
        RECT 6.525 0.770 6.785 1.090 ;
        RECT 6.585 1.090 6.725 1.365 ;
        RECT 6.470 1.365 6.840 1.645 ;
        RECT 8.975 0.770 9.235 1.090 ;
        RECT 9.035 1.090 9.175 1.365 ;
        RECT 8.920 1.365 9.290 1.645 ;
        RECT 21.705 0.770 21.965 1.090 ;
        RECT 21.765 1.090 21.905 1.365 ;
        RECT 21.650 1.365 22.020 1.645 ;
        RECT 24.155 0.770 24.415 1.090 ;
        RECT 24.215 1.090 24.355 1.365 ;
        RECT 24.100 1.365 24.470 1.645 ;
        RECT 36.885 0.770 37.145 1.090 ;
        RECT 36.945 1.090 37.085 1.365 ;
        RECT 36.830 1.365 37.200 1.645 ;
        RECT 39.335 0.770 39.595 1.090 ;
        RECT 39.395 1.090 39.535 1.365 ;
        RECT 39.280 1.365 39.650 1.645 ;
        RECT 52.065 0.770 52.325 1.090 ;
        RECT 52.125 1.090 52.265 1.365 ;
        RECT 52.010 1.365 52.380 1.645 ;
        RECT 54.515 0.770 54.775 1.090 ;
        RECT 54.575 1.090 54.715 1.365 ;
        RECT 54.460 1.365 54.830 1.645 ;
        RECT 67.245 0.770 67.505 1.090 ;
        RECT 67.305 1.090 67.445 1.365 ;
        RECT 67.190 1.365 67.560 1.645 ;
        RECT 69.695 0.770 69.955 1.090 ;
        RECT 69.755 1.090 69.895 1.365 ;
        RECT 69.640 1.365 70.010 1.645 ;
        RECT 82.425 0.770 82.685 1.090 ;
        RECT 82.485 1.090 82.625 1.365 ;
        RECT 82.370 1.365 82.740 1.645 ;
        RECT 84.875 0.770 85.135 1.090 ;
        RECT 84.935 1.090 85.075 1.365 ;
        RECT 84.820 1.365 85.190 1.645 ;
        RECT 97.605 0.770 97.865 1.090 ;
        RECT 97.665 1.090 97.805 1.365 ;
        RECT 97.550 1.365 97.920 1.645 ;
        RECT 100.055 0.770 100.315 1.090 ;
        RECT 100.115 1.090 100.255 1.365 ;
        RECT 100.000 1.365 100.370 1.645 ;
        RECT 112.785 0.770 113.045 1.090 ;
        RECT 112.845 1.090 112.985 1.365 ;
        RECT 112.730 1.365 113.100 1.645 ;
        RECT 115.235 0.770 115.495 1.090 ;
        RECT 115.295 1.090 115.435 1.365 ;
        RECT 115.180 1.365 115.550 1.645 ;
        RECT 2.740 1.345 3.000 1.365 ;
        RECT 2.685 1.365 3.055 1.645 ;
        RECT 2.740 1.645 3.000 1.665 ;
        RECT 17.920 1.345 18.180 1.365 ;
        RECT 17.865 1.365 18.235 1.645 ;
        RECT 17.920 1.645 18.180 1.665 ;
        RECT 33.100 1.345 33.360 1.365 ;
        RECT 33.045 1.365 33.415 1.645 ;
        RECT 33.100 1.645 33.360 1.665 ;
        RECT 48.280 1.345 48.540 1.365 ;
        RECT 48.225 1.365 48.595 1.645 ;
        RECT 48.280 1.645 48.540 1.665 ;
        RECT 63.460 1.345 63.720 1.365 ;
        RECT 63.405 1.365 63.775 1.645 ;
        RECT 63.460 1.645 63.720 1.665 ;
        RECT 78.640 1.345 78.900 1.365 ;
        RECT 78.585 1.365 78.955 1.645 ;
        RECT 78.640 1.645 78.900 1.665 ;
        RECT 93.820 1.345 94.080 1.365 ;
        RECT 93.765 1.365 94.135 1.645 ;
        RECT 93.820 1.645 94.080 1.665 ;
        RECT 109.000 1.345 109.260 1.365 ;
        RECT 108.945 1.365 109.315 1.645 ;
        RECT 109.000 1.645 109.260 1.665 ;
        RECT 3.725 1.365 4.095 1.645 ;
        RECT 3.780 1.645 4.040 2.025 ;
        RECT 18.905 1.365 19.275 1.645 ;
        RECT 18.960 1.645 19.220 2.025 ;
        RECT 34.085 1.365 34.455 1.645 ;
        RECT 34.140 1.645 34.400 2.025 ;
        RECT 49.265 1.365 49.635 1.645 ;
        RECT 49.320 1.645 49.580 2.025 ;
        RECT 64.445 1.365 64.815 1.645 ;
        RECT 64.500 1.645 64.760 2.025 ;
        RECT 79.625 1.365 79.995 1.645 ;
        RECT 79.680 1.645 79.940 2.025 ;
        RECT 94.805 1.365 95.175 1.645 ;
        RECT 94.860 1.645 95.120 2.025 ;
        RECT 109.985 1.365 110.355 1.645 ;
        RECT 110.040 1.645 110.300 2.025 ;
        RECT 7.710 1.705 7.970 1.995 ;
        RECT 7.655 1.995 8.025 2.275 ;
        RECT 14.115 0.770 14.375 1.090 ;
        RECT 14.175 1.090 14.315 1.995 ;
        RECT 14.060 1.995 14.430 2.275 ;
        RECT 22.890 1.705 23.150 1.995 ;
        RECT 22.835 1.995 23.205 2.275 ;
        RECT 29.295 0.770 29.555 1.090 ;
        RECT 29.355 1.090 29.495 1.995 ;
        RECT 29.240 1.995 29.610 2.275 ;
        RECT 38.070 1.705 38.330 1.995 ;
        RECT 38.015 1.995 38.385 2.275 ;
        RECT 44.475 0.770 44.735 1.090 ;
        RECT 44.535 1.090 44.675 1.995 ;
        RECT 44.420 1.995 44.790 2.275 ;
        RECT 53.250 1.705 53.510 1.995 ;
        RECT 53.195 1.995 53.565 2.275 ;
        RECT 59.655 0.770 59.915 1.090 ;
        RECT 59.715 1.090 59.855 1.995 ;
        RECT 59.600 1.995 59.970 2.275 ;
        RECT 68.430 1.705 68.690 1.995 ;
        RECT 68.375 1.995 68.745 2.275 ;
        RECT 74.835 0.770 75.095 1.090 ;
        RECT 74.895 1.090 75.035 1.995 ;
        RECT 74.780 1.995 75.150 2.275 ;
        RECT 83.610 1.705 83.870 1.995 ;
        RECT 83.555 1.995 83.925 2.275 ;
        RECT 90.015 0.770 90.275 1.090 ;
        RECT 90.075 1.090 90.215 1.995 ;
        RECT 89.960 1.995 90.330 2.275 ;
        RECT 98.790 1.705 99.050 1.995 ;
        RECT 98.735 1.995 99.105 2.275 ;
        RECT 105.195 0.770 105.455 1.090 ;
        RECT 105.255 1.090 105.395 1.995 ;
        RECT 105.140 1.995 105.510 2.275 ;
        RECT 113.970 1.705 114.230 1.995 ;
        RECT 113.915 1.995 114.285 2.275 ;
        RECT 120.375 0.770 120.635 1.090 ;
        RECT 120.435 1.090 120.575 1.995 ;
        RECT 120.320 1.995 120.690 2.275 ;
        RECT 5.180 0.770 5.440 1.090 ;
        RECT 10.990 0.860 11.250 1.180 ;
        RECT 5.240 1.090 5.380 2.450 ;
        RECT 11.050 1.180 11.190 2.450 ;
        RECT 0.280 2.450 11.190 2.590 ;
        RECT 20.360 0.770 20.620 1.090 ;
        RECT 26.170 0.860 26.430 1.180 ;
        RECT 12.920 1.030 13.180 1.350 ;
        RECT 12.980 1.350 13.120 2.450 ;
        RECT 20.420 1.090 20.560 2.450 ;
        RECT 26.230 1.180 26.370 2.450 ;
        RECT 12.980 2.450 26.370 2.590 ;
        RECT 35.540 0.770 35.800 1.090 ;
        RECT 41.350 0.860 41.610 1.180 ;
        RECT 28.100 1.030 28.360 1.350 ;
        RECT 28.160 1.350 28.300 2.450 ;
        RECT 35.600 1.090 35.740 2.450 ;
        RECT 41.410 1.180 41.550 2.450 ;
        RECT 28.160 2.450 41.550 2.590 ;
        RECT 50.720 0.770 50.980 1.090 ;
        RECT 56.530 0.860 56.790 1.180 ;
        RECT 43.280 1.030 43.540 1.350 ;
        RECT 43.340 1.350 43.480 2.450 ;
        RECT 50.780 1.090 50.920 2.450 ;
        RECT 56.590 1.180 56.730 2.450 ;
        RECT 43.340 2.450 56.730 2.590 ;
        RECT 65.900 0.770 66.160 1.090 ;
        RECT 71.710 0.860 71.970 1.180 ;
        RECT 58.460 1.030 58.720 1.350 ;
        RECT 58.520 1.350 58.660 2.450 ;
        RECT 65.960 1.090 66.100 2.450 ;
        RECT 71.770 1.180 71.910 2.450 ;
        RECT 58.520 2.450 71.910 2.590 ;
        RECT 81.080 0.770 81.340 1.090 ;
        RECT 86.890 0.860 87.150 1.180 ;
        RECT 73.640 1.030 73.900 1.350 ;
        RECT 73.700 1.350 73.840 2.450 ;
        RECT 81.140 1.090 81.280 2.450 ;
        RECT 86.950 1.180 87.090 2.450 ;
        RECT 73.700 2.450 87.090 2.590 ;
        RECT 96.260 0.770 96.520 1.090 ;
        RECT 102.070 0.860 102.330 1.180 ;
        RECT 88.820 1.030 89.080 1.350 ;
        RECT 88.880 1.350 89.020 2.450 ;
        RECT 96.320 1.090 96.460 2.450 ;
        RECT 102.130 1.180 102.270 2.450 ;
        RECT 88.880 2.450 102.270 2.590 ;
        RECT 111.440 0.770 111.700 1.090 ;
        RECT 117.250 0.860 117.510 1.180 ;
        RECT 104.000 1.030 104.260 1.350 ;
        RECT 104.060 1.350 104.200 2.450 ;
        RECT 111.500 1.090 111.640 2.450 ;
        RECT 117.310 1.180 117.450 2.450 ;
        RECT 104.060 2.450 117.450 2.590 ;
        RECT 119.180 1.030 119.440 1.350 ;
        RECT 119.240 1.350 119.380 2.450 ;
        RECT 119.240 2.450 121.620 2.590 ;
      LAYER via ;
        RECT 2.455 0.800 2.605 0.950 ;
        RECT 2.795 1.430 2.945 1.580 ;
        RECT 3.835 1.790 3.985 1.940 ;
        RECT 4.175 0.810 4.325 0.960 ;
        RECT 5.235 0.855 5.385 1.005 ;
        RECT 6.580 0.855 6.730 1.005 ;
        RECT 7.130 0.855 7.280 1.005 ;
        RECT 7.765 1.790 7.915 1.940 ;
        RECT 9.030 0.855 9.180 1.005 ;
        RECT 11.045 0.945 11.195 1.095 ;
        RECT 11.595 0.945 11.745 1.095 ;
        RECT 12.065 0.945 12.215 1.095 ;
        RECT 12.535 0.945 12.685 1.095 ;
        RECT 12.975 1.115 13.125 1.265 ;
        RECT 14.170 0.855 14.320 1.005 ;
        RECT 14.765 1.365 14.915 1.515 ;
        RECT 17.635 0.800 17.785 0.950 ;
        RECT 17.975 1.430 18.125 1.580 ;
        RECT 19.015 1.790 19.165 1.940 ;
        RECT 19.355 0.810 19.505 0.960 ;
        RECT 20.415 0.855 20.565 1.005 ;
        RECT 21.760 0.855 21.910 1.005 ;
        RECT 22.310 0.855 22.460 1.005 ;
        RECT 22.945 1.790 23.095 1.940 ;
        RECT 24.210 0.855 24.360 1.005 ;
        RECT 26.225 0.945 26.375 1.095 ;
        RECT 26.775 0.945 26.925 1.095 ;
        RECT 27.245 0.945 27.395 1.095 ;
        RECT 27.715 0.945 27.865 1.095 ;
        RECT 28.155 1.115 28.305 1.265 ;
        RECT 29.350 0.855 29.500 1.005 ;
        RECT 29.945 1.365 30.095 1.515 ;
        RECT 32.815 0.800 32.965 0.950 ;
        RECT 33.155 1.430 33.305 1.580 ;
        RECT 34.195 1.790 34.345 1.940 ;
        RECT 34.535 0.810 34.685 0.960 ;
        RECT 35.595 0.855 35.745 1.005 ;
        RECT 36.940 0.855 37.090 1.005 ;
        RECT 37.490 0.855 37.640 1.005 ;
        RECT 38.125 1.790 38.275 1.940 ;
        RECT 39.390 0.855 39.540 1.005 ;
        RECT 41.405 0.945 41.555 1.095 ;
        RECT 41.955 0.945 42.105 1.095 ;
        RECT 42.425 0.945 42.575 1.095 ;
        RECT 42.895 0.945 43.045 1.095 ;
        RECT 43.335 1.115 43.485 1.265 ;
        RECT 44.530 0.855 44.680 1.005 ;
        RECT 45.125 1.365 45.275 1.515 ;
        RECT 47.995 0.800 48.145 0.950 ;
        RECT 48.335 1.430 48.485 1.580 ;
        RECT 49.375 1.790 49.525 1.940 ;
        RECT 49.715 0.810 49.865 0.960 ;
        RECT 50.775 0.855 50.925 1.005 ;
        RECT 52.120 0.855 52.270 1.005 ;
        RECT 52.670 0.855 52.820 1.005 ;
        RECT 53.305 1.790 53.455 1.940 ;
        RECT 54.570 0.855 54.720 1.005 ;
        RECT 56.585 0.945 56.735 1.095 ;
        RECT 57.135 0.945 57.285 1.095 ;
        RECT 57.605 0.945 57.755 1.095 ;
        RECT 58.075 0.945 58.225 1.095 ;
        RECT 58.515 1.115 58.665 1.265 ;
        RECT 59.710 0.855 59.860 1.005 ;
        RECT 60.305 1.365 60.455 1.515 ;
        RECT 63.175 0.800 63.325 0.950 ;
        RECT 63.515 1.430 63.665 1.580 ;
        RECT 64.555 1.790 64.705 1.940 ;
        RECT 64.895 0.810 65.045 0.960 ;
        RECT 65.955 0.855 66.105 1.005 ;
        RECT 67.300 0.855 67.450 1.005 ;
        RECT 67.850 0.855 68.000 1.005 ;
        RECT 68.485 1.790 68.635 1.940 ;
        RECT 69.750 0.855 69.900 1.005 ;
        RECT 71.765 0.945 71.915 1.095 ;
        RECT 72.315 0.945 72.465 1.095 ;
        RECT 72.785 0.945 72.935 1.095 ;
        RECT 73.255 0.945 73.405 1.095 ;
        RECT 73.695 1.115 73.845 1.265 ;
        RECT 74.890 0.855 75.040 1.005 ;
        RECT 75.485 1.365 75.635 1.515 ;
        RECT 78.355 0.800 78.505 0.950 ;
        RECT 78.695 1.430 78.845 1.580 ;
        RECT 79.735 1.790 79.885 1.940 ;
        RECT 80.075 0.810 80.225 0.960 ;
        RECT 81.135 0.855 81.285 1.005 ;
        RECT 82.480 0.855 82.630 1.005 ;
        RECT 83.030 0.855 83.180 1.005 ;
        RECT 83.665 1.790 83.815 1.940 ;
        RECT 84.930 0.855 85.080 1.005 ;
        RECT 86.945 0.945 87.095 1.095 ;
        RECT 87.495 0.945 87.645 1.095 ;
        RECT 87.965 0.945 88.115 1.095 ;
        RECT 88.435 0.945 88.585 1.095 ;
        RECT 88.875 1.115 89.025 1.265 ;
        RECT 90.070 0.855 90.220 1.005 ;
        RECT 90.665 1.365 90.815 1.515 ;
        RECT 93.535 0.800 93.685 0.950 ;
        RECT 93.875 1.430 94.025 1.580 ;
        RECT 94.915 1.790 95.065 1.940 ;
        RECT 95.255 0.810 95.405 0.960 ;
        RECT 96.315 0.855 96.465 1.005 ;
        RECT 97.660 0.855 97.810 1.005 ;
        RECT 98.210 0.855 98.360 1.005 ;
        RECT 98.845 1.790 98.995 1.940 ;
        RECT 100.110 0.855 100.260 1.005 ;
        RECT 102.125 0.945 102.275 1.095 ;
        RECT 102.675 0.945 102.825 1.095 ;
        RECT 103.145 0.945 103.295 1.095 ;
        RECT 103.615 0.945 103.765 1.095 ;
        RECT 104.055 1.115 104.205 1.265 ;
        RECT 105.250 0.855 105.400 1.005 ;
        RECT 105.845 1.365 105.995 1.515 ;
        RECT 108.715 0.800 108.865 0.950 ;
        RECT 109.055 1.430 109.205 1.580 ;
        RECT 110.095 1.790 110.245 1.940 ;
        RECT 110.435 0.810 110.585 0.960 ;
        RECT 111.495 0.855 111.645 1.005 ;
        RECT 112.840 0.855 112.990 1.005 ;
        RECT 113.390 0.855 113.540 1.005 ;
        RECT 114.025 1.790 114.175 1.940 ;
        RECT 115.290 0.855 115.440 1.005 ;
        RECT 117.305 0.945 117.455 1.095 ;
        RECT 117.855 0.945 118.005 1.095 ;
        RECT 118.325 0.945 118.475 1.095 ;
        RECT 118.795 0.945 118.945 1.095 ;
        RECT 119.235 1.115 119.385 1.265 ;
        RECT 120.430 0.855 120.580 1.005 ;
        RECT 121.025 1.365 121.175 1.515 ;
      LAYER via2 ;
        RECT 2.430 0.775 2.630 0.975 ;
        RECT 2.770 1.405 2.970 1.605 ;
        RECT 3.810 1.405 4.010 1.605 ;
        RECT 4.150 0.145 4.350 0.345 ;
        RECT 6.555 1.405 6.755 1.605 ;
        RECT 7.740 2.035 7.940 2.235 ;
        RECT 9.005 1.405 9.205 1.605 ;
        RECT 11.570 0.145 11.770 0.345 ;
        RECT 12.040 0.775 12.240 0.975 ;
        RECT 14.145 2.035 14.345 2.235 ;
        RECT 17.610 0.775 17.810 0.975 ;
        RECT 17.950 1.405 18.150 1.605 ;
        RECT 18.990 1.405 19.190 1.605 ;
        RECT 19.330 0.145 19.530 0.345 ;
        RECT 21.735 1.405 21.935 1.605 ;
        RECT 22.920 2.035 23.120 2.235 ;
        RECT 24.185 1.405 24.385 1.605 ;
        RECT 26.750 0.145 26.950 0.345 ;
        RECT 27.220 0.775 27.420 0.975 ;
        RECT 29.325 2.035 29.525 2.235 ;
        RECT 32.790 0.775 32.990 0.975 ;
        RECT 33.130 1.405 33.330 1.605 ;
        RECT 34.170 1.405 34.370 1.605 ;
        RECT 34.510 0.145 34.710 0.345 ;
        RECT 36.915 1.405 37.115 1.605 ;
        RECT 38.100 2.035 38.300 2.235 ;
        RECT 39.365 1.405 39.565 1.605 ;
        RECT 41.930 0.145 42.130 0.345 ;
        RECT 42.400 0.775 42.600 0.975 ;
        RECT 44.505 2.035 44.705 2.235 ;
        RECT 47.970 0.775 48.170 0.975 ;
        RECT 48.310 1.405 48.510 1.605 ;
        RECT 49.350 1.405 49.550 1.605 ;
        RECT 49.690 0.145 49.890 0.345 ;
        RECT 52.095 1.405 52.295 1.605 ;
        RECT 53.280 2.035 53.480 2.235 ;
        RECT 54.545 1.405 54.745 1.605 ;
        RECT 57.110 0.145 57.310 0.345 ;
        RECT 57.580 0.775 57.780 0.975 ;
        RECT 59.685 2.035 59.885 2.235 ;
        RECT 63.150 0.775 63.350 0.975 ;
        RECT 63.490 1.405 63.690 1.605 ;
        RECT 64.530 1.405 64.730 1.605 ;
        RECT 64.870 0.145 65.070 0.345 ;
        RECT 67.275 1.405 67.475 1.605 ;
        RECT 68.460 2.035 68.660 2.235 ;
        RECT 69.725 1.405 69.925 1.605 ;
        RECT 72.290 0.145 72.490 0.345 ;
        RECT 72.760 0.775 72.960 0.975 ;
        RECT 74.865 2.035 75.065 2.235 ;
        RECT 78.330 0.775 78.530 0.975 ;
        RECT 78.670 1.405 78.870 1.605 ;
        RECT 79.710 1.405 79.910 1.605 ;
        RECT 80.050 0.145 80.250 0.345 ;
        RECT 82.455 1.405 82.655 1.605 ;
        RECT 83.640 2.035 83.840 2.235 ;
        RECT 84.905 1.405 85.105 1.605 ;
        RECT 87.470 0.145 87.670 0.345 ;
        RECT 87.940 0.775 88.140 0.975 ;
        RECT 90.045 2.035 90.245 2.235 ;
        RECT 93.510 0.775 93.710 0.975 ;
        RECT 93.850 1.405 94.050 1.605 ;
        RECT 94.890 1.405 95.090 1.605 ;
        RECT 95.230 0.145 95.430 0.345 ;
        RECT 97.635 1.405 97.835 1.605 ;
        RECT 98.820 2.035 99.020 2.235 ;
        RECT 100.085 1.405 100.285 1.605 ;
        RECT 102.650 0.145 102.850 0.345 ;
        RECT 103.120 0.775 103.320 0.975 ;
        RECT 105.225 2.035 105.425 2.235 ;
        RECT 108.690 0.775 108.890 0.975 ;
        RECT 109.030 1.405 109.230 1.605 ;
        RECT 110.070 1.405 110.270 1.605 ;
        RECT 110.410 0.145 110.610 0.345 ;
        RECT 112.815 1.405 113.015 1.605 ;
        RECT 114.000 2.035 114.200 2.235 ;
        RECT 115.265 1.405 115.465 1.605 ;
        RECT 117.830 0.145 118.030 0.345 ;
        RECT 118.300 0.775 118.500 0.975 ;
        RECT 120.405 2.035 120.605 2.235 ;
  END
END nt_dcv__adder8d

END LIBRARY
