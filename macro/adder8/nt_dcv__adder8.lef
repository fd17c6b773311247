VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__adder8
  CLASS BLOCK ;
  FOREIGN nt_dcv__adder8 0 0 ;
  ORIGIN 0 0 ;
  SIZE 110.860 BY 2.380 ;
  SYMMETRY X ;
  PIN A[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.695 0.080 10.915 0.410 ;
    END
  END A[0]
  PIN A[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 17.495 0.080 24.715 0.410 ;
    END
  END A[1]
  PIN A[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 31.295 0.080 38.515 0.410 ;
    END
  END A[2]
  PIN A[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 45.095 0.080 52.315 0.410 ;
    END
  END A[3]
  PIN A[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 58.895 0.080 66.115 0.410 ;
    END
  END A[4]
  PIN A[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 72.695 0.080 79.915 0.410 ;
    END
  END A[5]
  PIN A[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 86.495 0.080 93.715 0.410 ;
    END
  END A[6]
  PIN A[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 100.295 0.080 107.515 0.410 ;
    END
  END A[7]
  PIN A_N[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 1.905 0.710 11.385 1.040 ;
    END
  END A_N[0]
  PIN A_N[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 15.705 0.710 25.185 1.040 ;
    END
  END A_N[1]
  PIN A_N[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 29.505 0.710 38.985 1.040 ;
    END
  END A_N[2]
  PIN A_N[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 43.305 0.710 52.785 1.040 ;
    END
  END A_N[3]
  PIN A_N[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 57.105 0.710 66.585 1.040 ;
    END
  END A_N[4]
  PIN A_N[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 70.905 0.710 80.385 1.040 ;
    END
  END A_N[5]
  PIN A_N[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 84.705 0.710 94.185 1.040 ;
    END
  END A_N[6]
  PIN A_N[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 98.505 0.710 107.985 1.040 ;
    END
  END A_N[7]
  PIN B[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.030 1.340 8.810 1.670 ;
    END
  END B[0]
  PIN B[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 19.830 1.340 22.610 1.670 ;
    END
  END B[1]
  PIN B[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 33.630 1.340 36.410 1.670 ;
    END
  END B[2]
  PIN B[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 47.430 1.340 50.210 1.670 ;
    END
  END B[3]
  PIN B[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 61.230 1.340 64.010 1.670 ;
    END
  END B[4]
  PIN B[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 75.030 1.340 77.810 1.670 ;
    END
  END B[5]
  PIN B[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 88.830 1.340 91.610 1.670 ;
    END
  END B[6]
  PIN B[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 102.630 1.340 105.410 1.670 ;
    END
  END B[7]
  PIN B_N[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 7.285 1.970 13.340 2.300 ;
    END
  END B_N[0]
  PIN B_N[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 21.085 1.970 27.140 2.300 ;
    END
  END B_N[1]
  PIN B_N[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 34.885 1.970 40.940 2.300 ;
    END
  END B_N[2]
  PIN B_N[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.685 1.970 54.740 2.300 ;
    END
  END B_N[3]
  PIN B_N[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 62.485 1.970 68.540 2.300 ;
    END
  END B_N[4]
  PIN B_N[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 76.285 1.970 82.340 2.300 ;
    END
  END B_N[5]
  PIN B_N[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 90.085 1.970 96.140 2.300 ;
    END
  END B_N[6]
  PIN B_N[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 103.885 1.970 109.940 2.300 ;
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
        RECT 110.580 2.450 110.860 2.590 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 110.580 -0.210 110.860 -0.070 ;
    END
  END CO_N
  PIN S[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.045 1.340 2.775 1.670 ;
    END
  END S[0]
  PIN S[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 15.845 1.340 16.575 1.670 ;
    END
  END S[1]
  PIN S[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 29.645 1.340 30.375 1.670 ;
    END
  END S[2]
  PIN S[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 43.445 1.340 44.175 1.670 ;
    END
  END S[3]
  PIN S[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 57.245 1.340 57.975 1.670 ;
    END
  END S[4]
  PIN S[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 71.045 1.340 71.775 1.670 ;
    END
  END S[5]
  PIN S[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 84.845 1.340 85.575 1.670 ;
    END
  END S[6]
  PIN S[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 98.645 1.340 99.375 1.670 ;
    END
  END S[7]
  PIN S_N[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.155 1.340 3.885 1.670 ;
    END
  END S_N[0]
  PIN S_N[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 16.955 1.340 17.685 1.670 ;
    END
  END S_N[1]
  PIN S_N[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 30.755 1.340 31.485 1.670 ;
    END
  END S_N[2]
  PIN S_N[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 44.555 1.340 45.285 1.670 ;
    END
  END S_N[3]
  PIN S_N[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 58.355 1.340 59.085 1.670 ;
    END
  END S_N[4]
  PIN S_N[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 72.155 1.340 72.885 1.670 ;
    END
  END S_N[5]
  PIN S_N[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 85.955 1.340 86.685 1.670 ;
    END
  END S_N[6]
  PIN S_N[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 99.755 1.340 100.485 1.670 ;
    END
  END S_N[7]
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 110.860 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 110.860 0.240 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 110.860 2.380 ;
      LAYER met1 ;
        RECT 0.000 0.240 110.860 2.140 ;
      LAYER met2 ;
        RECT 1.940 0.715 2.200 0.735 ;
        RECT 1.885 0.735 2.255 1.015 ;
        RECT 1.940 1.015 2.200 1.035 ;
        RECT 15.740 0.715 16.000 0.735 ;
        RECT 15.685 0.735 16.055 1.015 ;
        RECT 15.740 1.015 16.000 1.035 ;
        RECT 29.540 0.715 29.800 0.735 ;
        RECT 29.485 0.735 29.855 1.015 ;
        RECT 29.540 1.015 29.800 1.035 ;
        RECT 43.340 0.715 43.600 0.735 ;
        RECT 43.285 0.735 43.655 1.015 ;
        RECT 43.340 1.015 43.600 1.035 ;
        RECT 57.140 0.715 57.400 0.735 ;
        RECT 57.085 0.735 57.455 1.015 ;
        RECT 57.140 1.015 57.400 1.035 ;
        RECT 70.940 0.715 71.200 0.735 ;
        RECT 70.885 0.735 71.255 1.015 ;
        RECT 70.940 1.015 71.200 1.035 ;
        RECT 84.740 0.715 85.000 0.735 ;
        RECT 84.685 0.735 85.055 1.015 ;
        RECT 84.740 1.015 85.000 1.035 ;
        RECT 98.540 0.715 98.800 0.735 ;
        RECT 98.485 0.735 98.855 1.015 ;
        RECT 98.540 1.015 98.800 1.035 ;
        RECT 3.675 0.105 4.045 0.385 ;
        RECT 3.790 0.385 3.930 0.725 ;
        RECT 3.730 0.725 3.990 1.045 ;
        RECT 17.475 0.105 17.845 0.385 ;
        RECT 17.590 0.385 17.730 0.725 ;
        RECT 17.530 0.725 17.790 1.045 ;
        RECT 31.275 0.105 31.645 0.385 ;
        RECT 31.390 0.385 31.530 0.725 ;
        RECT 31.330 0.725 31.590 1.045 ;
        RECT 45.075 0.105 45.445 0.385 ;
        RECT 45.190 0.385 45.330 0.725 ;
        RECT 45.130 0.725 45.390 1.045 ;
        RECT 58.875 0.105 59.245 0.385 ;
        RECT 58.990 0.385 59.130 0.725 ;
        RECT 58.930 0.725 59.190 1.045 ;
        RECT 72.675 0.105 73.045 0.385 ;
        RECT 72.790 0.385 72.930 0.725 ;
        RECT 72.730 0.725 72.990 1.045 ;
        RECT 86.475 0.105 86.845 0.385 ;
        RECT 86.590 0.385 86.730 0.725 ;
        RECT 86.530 0.725 86.790 1.045 ;
        RECT 100.275 0.105 100.645 0.385 ;
        RECT 100.390 0.385 100.530 0.725 ;
        RECT 100.330 0.725 100.590 1.045 ;
        RECT 10.565 0.105 10.935 0.385 ;
        RECT 10.680 0.385 10.820 0.860 ;
        RECT 10.620 0.860 10.880 1.180 ;
        RECT 11.035 0.735 11.405 1.015 ;
        RECT 11.090 1.015 11.350 1.180 ;
        RECT 0.280 -0.210 11.760 -0.070 ;
        RECT 6.675 -0.070 6.815 0.770 ;
        RECT 11.620 -0.070 11.760 0.860 ;
        RECT 6.615 0.770 6.875 1.090 ;
        RECT 11.560 0.860 11.820 1.180 ;
        RECT 24.365 0.105 24.735 0.385 ;
        RECT 24.480 0.385 24.620 0.860 ;
        RECT 24.420 0.860 24.680 1.180 ;
        RECT 24.835 0.735 25.205 1.015 ;
        RECT 24.890 1.015 25.150 1.180 ;
        RECT 38.165 0.105 38.535 0.385 ;
        RECT 38.280 0.385 38.420 0.860 ;
        RECT 38.220 0.860 38.480 1.180 ;
        RECT 38.635 0.735 39.005 1.015 ;
        RECT 38.690 1.015 38.950 1.180 ;
        RECT 51.965 0.105 52.335 0.385 ;
        RECT 52.080 0.385 52.220 0.860 ;
        RECT 52.020 0.860 52.280 1.180 ;
        RECT 52.435 0.735 52.805 1.015 ;
        RECT 52.490 1.015 52.750 1.180 ;
        RECT 65.765 0.105 66.135 0.385 ;
        RECT 65.880 0.385 66.020 0.860 ;
        RECT 65.820 0.860 66.080 1.180 ;
        RECT 66.235 0.735 66.605 1.015 ;
        RECT 66.290 1.015 66.550 1.180 ;
        RECT 79.565 0.105 79.935 0.385 ;
        RECT 79.680 0.385 79.820 0.860 ;
        RECT 79.620 0.860 79.880 1.180 ;
        RECT 80.035 0.735 80.405 1.015 ;
        RECT 80.090 1.015 80.350 1.180 ;
        RECT 93.365 0.105 93.735 0.385 ;
        RECT 93.480 0.385 93.620 0.860 ;
        RECT 93.420 0.860 93.680 1.180 ;
        RECT 93.835 0.735 94.205 1.015 ;
        RECT 93.890 1.015 94.150 1.180 ;
        RECT 107.165 0.105 107.535 0.385 ;
        RECT 107.280 0.385 107.420 0.860 ;
        RECT 107.220 0.860 107.480 1.180 ;
        RECT 107.635 0.735 108.005 1.015 ;
        RECT 107.690 1.015 107.950 1.180 ;
        RECT 13.460 -0.210 25.560 -0.070 ;
        RECT 20.475 -0.070 20.615 0.770 ;
        RECT 25.420 -0.070 25.560 0.860 ;
        RECT 20.415 0.770 20.675 1.090 ;
        RECT 25.360 0.860 25.620 1.180 ;
        RECT 13.460 -0.070 13.600 1.280 ;
        RECT 13.400 1.280 13.660 1.600 ;
        RECT 27.260 -0.210 39.360 -0.070 ;
        RECT 34.275 -0.070 34.415 0.770 ;
        RECT 39.220 -0.070 39.360 0.860 ;
        RECT 34.215 0.770 34.475 1.090 ;
        RECT 39.160 0.860 39.420 1.180 ;
        RECT 27.260 -0.070 27.400 1.280 ;
        RECT 27.200 1.280 27.460 1.600 ;
        RECT 41.060 -0.210 53.160 -0.070 ;
        RECT 48.075 -0.070 48.215 0.770 ;
        RECT 53.020 -0.070 53.160 0.860 ;
        RECT 48.015 0.770 48.275 1.090 ;
        RECT 52.960 0.860 53.220 1.180 ;
        RECT 41.060 -0.070 41.200 1.280 ;
        RECT 41.000 1.280 41.260 1.600 ;
        RECT 54.860 -0.210 66.960 -0.070 ;
        RECT 61.875 -0.070 62.015 0.770 ;
        RECT 66.820 -0.070 66.960 0.860 ;
        RECT 61.815 0.770 62.075 1.090 ;
        RECT 66.760 0.860 67.020 1.180 ;
        RECT 54.860 -0.070 55.000 1.280 ;
        RECT 54.800 1.280 55.060 1.600 ;
        RECT 68.660 -0.210 80.760 -0.070 ;
        RECT 75.675 -0.070 75.815 0.770 ;
        RECT 80.620 -0.070 80.760 0.860 ;
        RECT 75.615 0.770 75.875 1.090 ;
        RECT 80.560 0.860 80.820 1.180 ;
        RECT 68.660 -0.070 68.800 1.280 ;
        RECT 68.600 1.280 68.860 1.600 ;
        RECT 82.460 -0.210 94.560 -0.070 ;
        RECT 89.475 -0.070 89.615 0.770 ;
        RECT 94.420 -0.070 94.560 0.860 ;
        RECT 89.415 0.770 89.675 1.090 ;
        RECT 94.360 0.860 94.620 1.180 ;
        RECT 82.460 -0.070 82.600 1.280 ;
        RECT 82.400 1.280 82.660 1.600 ;
        RECT 96.260 -0.210 108.360 -0.070 ;
        RECT 103.275 -0.070 103.415 0.770 ;
        RECT 108.220 -0.070 108.360 0.860 ;
        RECT 103.215 0.770 103.475 1.090 ;
        RECT 108.160 0.860 108.420 1.180 ;
        RECT 96.260 -0.070 96.400 1.280 ;
        RECT 96.200 1.280 96.460 1.600 ;
        RECT 110.060 -0.210 110.580 -0.070 ;
        RECT 110.060 -0.070 110.200 1.280 ;
        RECT 110.000 1.280 110.260 1.600 ;
        RECT 6.065 0.770 6.325 1.090 ;
        RECT 6.125 1.090 6.265 1.365 ;
        RECT 6.010 1.365 6.380 1.645 ;
        RECT 8.515 0.770 8.775 1.090 ;
        RECT 8.575 1.090 8.715 1.365 ;
        RECT 8.460 1.365 8.830 1.645 ;
        RECT 19.865 0.770 20.125 1.090 ;
        RECT 19.925 1.090 20.065 1.365 ;
        RECT 19.810 1.365 20.180 1.645 ;
        RECT 22.315 0.770 22.575 1.090 ;
        RECT 22.375 1.090 22.515 1.365 ;
        RECT 22.260 1.365 22.630 1.645 ;
        RECT 33.665 0.770 33.925 1.090 ;
        RECT 33.725 1.090 33.865 1.365 ;
        RECT 33.610 1.365 33.980 1.645 ;
        RECT 36.115 0.770 36.375 1.090 ;
        RECT 36.175 1.090 36.315 1.365 ;
        RECT 36.060 1.365 36.430 1.645 ;
        RECT 47.465 0.770 47.725 1.090 ;
        RECT 47.525 1.090 47.665 1.365 ;
        RECT 47.410 1.365 47.780 1.645 ;
        RECT 49.915 0.770 50.175 1.090 ;
        RECT 49.975 1.090 50.115 1.365 ;
        RECT 49.860 1.365 50.230 1.645 ;
        RECT 61.265 0.770 61.525 1.090 ;
        RECT 61.325 1.090 61.465 1.365 ;
        RECT 61.210 1.365 61.580 1.645 ;
        RECT 63.715 0.770 63.975 1.090 ;
        RECT 63.775 1.090 63.915 1.365 ;
        RECT 63.660 1.365 64.030 1.645 ;
        RECT 75.065 0.770 75.325 1.090 ;
        RECT 75.125 1.090 75.265 1.365 ;
        RECT 75.010 1.365 75.380 1.645 ;
        RECT 77.515 0.770 77.775 1.090 ;
        RECT 77.575 1.090 77.715 1.365 ;
        RECT 77.460 1.365 77.830 1.645 ;
        RECT 88.865 0.770 89.125 1.090 ;
        RECT 88.925 1.090 89.065 1.365 ;
        RECT 88.810 1.365 89.180 1.645 ;
        RECT 91.315 0.770 91.575 1.090 ;
        RECT 91.375 1.090 91.515 1.365 ;
        RECT 91.260 1.365 91.630 1.645 ;
        RECT 102.665 0.770 102.925 1.090 ;
        RECT 102.725 1.090 102.865 1.365 ;
        RECT 102.610 1.365 102.980 1.645 ;
        RECT 105.115 0.770 105.375 1.090 ;
        RECT 105.175 1.090 105.315 1.365 ;
        RECT 105.060 1.365 105.430 1.645 ;
        RECT 2.280 1.345 2.540 1.365 ;
        RECT 2.225 1.365 2.595 1.645 ;
        RECT 2.280 1.645 2.540 1.665 ;
        RECT 16.080 1.345 16.340 1.365 ;
        RECT 16.025 1.365 16.395 1.645 ;
        RECT 16.080 1.645 16.340 1.665 ;
        RECT 29.880 1.345 30.140 1.365 ;
        RECT 29.825 1.365 30.195 1.645 ;
        RECT 29.880 1.645 30.140 1.665 ;
        RECT 43.680 1.345 43.940 1.365 ;
        RECT 43.625 1.365 43.995 1.645 ;
        RECT 43.680 1.645 43.940 1.665 ;
        RECT 57.480 1.345 57.740 1.365 ;
        RECT 57.425 1.365 57.795 1.645 ;
        RECT 57.480 1.645 57.740 1.665 ;
        RECT 71.280 1.345 71.540 1.365 ;
        RECT 71.225 1.365 71.595 1.645 ;
        RECT 71.280 1.645 71.540 1.665 ;
        RECT 85.080 1.345 85.340 1.365 ;
        RECT 85.025 1.365 85.395 1.645 ;
        RECT 85.080 1.645 85.340 1.665 ;
        RECT 98.880 1.345 99.140 1.365 ;
        RECT 98.825 1.365 99.195 1.645 ;
        RECT 98.880 1.645 99.140 1.665 ;
        RECT 3.335 1.365 3.705 1.645 ;
        RECT 3.390 1.645 3.650 2.025 ;
        RECT 17.135 1.365 17.505 1.645 ;
        RECT 17.190 1.645 17.450 2.025 ;
        RECT 30.935 1.365 31.305 1.645 ;
        RECT 30.990 1.645 31.250 2.025 ;
        RECT 44.735 1.365 45.105 1.645 ;
        RECT 44.790 1.645 45.050 2.025 ;
        RECT 58.535 1.365 58.905 1.645 ;
        RECT 58.590 1.645 58.850 2.025 ;
        RECT 72.335 1.365 72.705 1.645 ;
        RECT 72.390 1.645 72.650 2.025 ;
        RECT 86.135 1.365 86.505 1.645 ;
        RECT 86.190 1.645 86.450 2.025 ;
        RECT 99.935 1.365 100.305 1.645 ;
        RECT 99.990 1.645 100.250 2.025 ;
        RECT 7.320 1.705 7.580 1.995 ;
        RECT 7.265 1.995 7.635 2.275 ;
        RECT 13.045 0.770 13.305 1.090 ;
        RECT 13.105 1.090 13.245 1.995 ;
        RECT 12.990 1.995 13.360 2.275 ;
        RECT 21.120 1.705 21.380 1.995 ;
        RECT 21.065 1.995 21.435 2.275 ;
        RECT 26.845 0.770 27.105 1.090 ;
        RECT 26.905 1.090 27.045 1.995 ;
        RECT 26.790 1.995 27.160 2.275 ;
        RECT 34.920 1.705 35.180 1.995 ;
        RECT 34.865 1.995 35.235 2.275 ;
        RECT 40.645 0.770 40.905 1.090 ;
        RECT 40.705 1.090 40.845 1.995 ;
        RECT 40.590 1.995 40.960 2.275 ;
        RECT 48.720 1.705 48.980 1.995 ;
        RECT 48.665 1.995 49.035 2.275 ;
        RECT 54.445 0.770 54.705 1.090 ;
        RECT 54.505 1.090 54.645 1.995 ;
        RECT 54.390 1.995 54.760 2.275 ;
        RECT 62.520 1.705 62.780 1.995 ;
        RECT 62.465 1.995 62.835 2.275 ;
        RECT 68.245 0.770 68.505 1.090 ;
        RECT 68.305 1.090 68.445 1.995 ;
        RECT 68.190 1.995 68.560 2.275 ;
        RECT 76.320 1.705 76.580 1.995 ;
        RECT 76.265 1.995 76.635 2.275 ;
        RECT 82.045 0.770 82.305 1.090 ;
        RECT 82.105 1.090 82.245 1.995 ;
        RECT 81.990 1.995 82.360 2.275 ;
        RECT 90.120 1.705 90.380 1.995 ;
        RECT 90.065 1.995 90.435 2.275 ;
        RECT 95.845 0.770 96.105 1.090 ;
        RECT 95.905 1.090 96.045 1.995 ;
        RECT 95.790 1.995 96.160 2.275 ;
        RECT 103.920 1.705 104.180 1.995 ;
        RECT 103.865 1.995 104.235 2.275 ;
        RECT 109.645 0.770 109.905 1.090 ;
        RECT 109.705 1.090 109.845 1.995 ;
        RECT 109.590 1.995 109.960 2.275 ;
        RECT 4.720 0.770 4.980 1.090 ;
        RECT 10.115 0.860 10.375 1.180 ;
        RECT 4.780 1.090 4.920 2.450 ;
        RECT 10.175 1.180 10.315 2.450 ;
        RECT 0.280 2.450 10.315 2.590 ;
        RECT 18.520 0.770 18.780 1.090 ;
        RECT 23.915 0.860 24.175 1.180 ;
        RECT 12.000 1.030 12.260 1.350 ;
        RECT 12.060 1.350 12.200 2.450 ;
        RECT 18.580 1.090 18.720 2.450 ;
        RECT 23.975 1.180 24.115 2.450 ;
        RECT 12.060 2.450 24.115 2.590 ;
        RECT 32.320 0.770 32.580 1.090 ;
        RECT 37.715 0.860 37.975 1.180 ;
        RECT 25.800 1.030 26.060 1.350 ;
        RECT 25.860 1.350 26.000 2.450 ;
        RECT 32.380 1.090 32.520 2.450 ;
        RECT 37.775 1.180 37.915 2.450 ;
        RECT 25.860 2.450 37.915 2.590 ;
        RECT 46.120 0.770 46.380 1.090 ;
        RECT 51.515 0.860 51.775 1.180 ;
        RECT 39.600 1.030 39.860 1.350 ;
        RECT 39.660 1.350 39.800 2.450 ;
        RECT 46.180 1.090 46.320 2.450 ;
        RECT 51.575 1.180 51.715 2.450 ;
        RECT 39.660 2.450 51.715 2.590 ;
        RECT 59.920 0.770 60.180 1.090 ;
        RECT 65.315 0.860 65.575 1.180 ;
        RECT 53.400 1.030 53.660 1.350 ;
        RECT 53.460 1.350 53.600 2.450 ;
        RECT 59.980 1.090 60.120 2.450 ;
        RECT 65.375 1.180 65.515 2.450 ;
        RECT 53.460 2.450 65.515 2.590 ;
        RECT 73.720 0.770 73.980 1.090 ;
        RECT 79.115 0.860 79.375 1.180 ;
        RECT 67.200 1.030 67.460 1.350 ;
        RECT 67.260 1.350 67.400 2.450 ;
        RECT 73.780 1.090 73.920 2.450 ;
        RECT 79.175 1.180 79.315 2.450 ;
        RECT 67.260 2.450 79.315 2.590 ;
        RECT 87.520 0.770 87.780 1.090 ;
        RECT 92.915 0.860 93.175 1.180 ;
        RECT 81.000 1.030 81.260 1.350 ;
        RECT 81.060 1.350 81.200 2.450 ;
        RECT 87.580 1.090 87.720 2.450 ;
        RECT 92.975 1.180 93.115 2.450 ;
        RECT 81.060 2.450 93.115 2.590 ;
        RECT 101.320 0.770 101.580 1.090 ;
        RECT 106.715 0.860 106.975 1.180 ;
        RECT 94.800 1.030 95.060 1.350 ;
        RECT 94.860 1.350 95.000 2.450 ;
        RECT 101.380 1.090 101.520 2.450 ;
        RECT 106.775 1.180 106.915 2.450 ;
        RECT 94.860 2.450 106.915 2.590 ;
        RECT 108.600 1.030 108.860 1.350 ;
        RECT 108.660 1.350 108.800 2.450 ;
        RECT 108.660 2.450 110.580 2.590 ;
      LAYER via ;
        RECT 1.995 0.800 2.145 0.950 ;
        RECT 2.335 1.430 2.485 1.580 ;
        RECT 3.445 1.790 3.595 1.940 ;
        RECT 3.785 0.810 3.935 0.960 ;
        RECT 4.775 0.855 4.925 1.005 ;
        RECT 6.120 0.855 6.270 1.005 ;
        RECT 6.670 0.855 6.820 1.005 ;
        RECT 7.375 1.790 7.525 1.940 ;
        RECT 8.570 0.855 8.720 1.005 ;
        RECT 10.170 0.945 10.320 1.095 ;
        RECT 10.675 0.945 10.825 1.095 ;
        RECT 11.145 0.945 11.295 1.095 ;
        RECT 11.615 0.945 11.765 1.095 ;
        RECT 12.055 1.115 12.205 1.265 ;
        RECT 13.100 0.855 13.250 1.005 ;
        RECT 13.455 1.365 13.605 1.515 ;
        RECT 15.795 0.800 15.945 0.950 ;
        RECT 16.135 1.430 16.285 1.580 ;
        RECT 17.245 1.790 17.395 1.940 ;
        RECT 17.585 0.810 17.735 0.960 ;
        RECT 18.575 0.855 18.725 1.005 ;
        RECT 19.920 0.855 20.070 1.005 ;
        RECT 20.470 0.855 20.620 1.005 ;
        RECT 21.175 1.790 21.325 1.940 ;
        RECT 22.370 0.855 22.520 1.005 ;
        RECT 23.970 0.945 24.120 1.095 ;
        RECT 24.475 0.945 24.625 1.095 ;
        RECT 24.945 0.945 25.095 1.095 ;
        RECT 25.415 0.945 25.565 1.095 ;
        RECT 25.855 1.115 26.005 1.265 ;
        RECT 26.900 0.855 27.050 1.005 ;
        RECT 27.255 1.365 27.405 1.515 ;
        RECT 29.595 0.800 29.745 0.950 ;
        RECT 29.935 1.430 30.085 1.580 ;
        RECT 31.045 1.790 31.195 1.940 ;
        RECT 31.385 0.810 31.535 0.960 ;
        RECT 32.375 0.855 32.525 1.005 ;
        RECT 33.720 0.855 33.870 1.005 ;
        RECT 34.270 0.855 34.420 1.005 ;
        RECT 34.975 1.790 35.125 1.940 ;
        RECT 36.170 0.855 36.320 1.005 ;
        RECT 37.770 0.945 37.920 1.095 ;
        RECT 38.275 0.945 38.425 1.095 ;
        RECT 38.745 0.945 38.895 1.095 ;
        RECT 39.215 0.945 39.365 1.095 ;
        RECT 39.655 1.115 39.805 1.265 ;
        RECT 40.700 0.855 40.850 1.005 ;
        RECT 41.055 1.365 41.205 1.515 ;
        RECT 43.395 0.800 43.545 0.950 ;
        RECT 43.735 1.430 43.885 1.580 ;
        RECT 44.845 1.790 44.995 1.940 ;
        RECT 45.185 0.810 45.335 0.960 ;
        RECT 46.175 0.855 46.325 1.005 ;
        RECT 47.520 0.855 47.670 1.005 ;
        RECT 48.070 0.855 48.220 1.005 ;
        RECT 48.775 1.790 48.925 1.940 ;
        RECT 49.970 0.855 50.120 1.005 ;
        RECT 51.570 0.945 51.720 1.095 ;
        RECT 52.075 0.945 52.225 1.095 ;
        RECT 52.545 0.945 52.695 1.095 ;
        RECT 53.015 0.945 53.165 1.095 ;
        RECT 53.455 1.115 53.605 1.265 ;
        RECT 54.500 0.855 54.650 1.005 ;
        RECT 54.855 1.365 55.005 1.515 ;
        RECT 57.195 0.800 57.345 0.950 ;
        RECT 57.535 1.430 57.685 1.580 ;
        RECT 58.645 1.790 58.795 1.940 ;
        RECT 58.985 0.810 59.135 0.960 ;
        RECT 59.975 0.855 60.125 1.005 ;
        RECT 61.320 0.855 61.470 1.005 ;
        RECT 61.870 0.855 62.020 1.005 ;
        RECT 62.575 1.790 62.725 1.940 ;
        RECT 63.770 0.855 63.920 1.005 ;
        RECT 65.370 0.945 65.520 1.095 ;
        RECT 65.875 0.945 66.025 1.095 ;
        RECT 66.345 0.945 66.495 1.095 ;
        RECT 66.815 0.945 66.965 1.095 ;
        RECT 67.255 1.115 67.405 1.265 ;
        RECT 68.300 0.855 68.450 1.005 ;
        RECT 68.655 1.365 68.805 1.515 ;
        RECT 70.995 0.800 71.145 0.950 ;
        RECT 71.335 1.430 71.485 1.580 ;
        RECT 72.445 1.790 72.595 1.940 ;
        RECT 72.785 0.810 72.935 0.960 ;
        RECT 73.775 0.855 73.925 1.005 ;
        RECT 75.120 0.855 75.270 1.005 ;
        RECT 75.670 0.855 75.820 1.005 ;
        RECT 76.375 1.790 76.525 1.940 ;
        RECT 77.570 0.855 77.720 1.005 ;
        RECT 79.170 0.945 79.320 1.095 ;
        RECT 79.675 0.945 79.825 1.095 ;
        RECT 80.145 0.945 80.295 1.095 ;
        RECT 80.615 0.945 80.765 1.095 ;
        RECT 81.055 1.115 81.205 1.265 ;
        RECT 82.100 0.855 82.250 1.005 ;
        RECT 82.455 1.365 82.605 1.515 ;
        RECT 84.795 0.800 84.945 0.950 ;
        RECT 85.135 1.430 85.285 1.580 ;
        RECT 86.245 1.790 86.395 1.940 ;
        RECT 86.585 0.810 86.735 0.960 ;
        RECT 87.575 0.855 87.725 1.005 ;
        RECT 88.920 0.855 89.070 1.005 ;
        RECT 89.470 0.855 89.620 1.005 ;
        RECT 90.175 1.790 90.325 1.940 ;
        RECT 91.370 0.855 91.520 1.005 ;
        RECT 92.970 0.945 93.120 1.095 ;
        RECT 93.475 0.945 93.625 1.095 ;
        RECT 93.945 0.945 94.095 1.095 ;
        RECT 94.415 0.945 94.565 1.095 ;
        RECT 94.855 1.115 95.005 1.265 ;
        RECT 95.900 0.855 96.050 1.005 ;
        RECT 96.255 1.365 96.405 1.515 ;
        RECT 98.595 0.800 98.745 0.950 ;
        RECT 98.935 1.430 99.085 1.580 ;
        RECT 100.045 1.790 100.195 1.940 ;
        RECT 100.385 0.810 100.535 0.960 ;
        RECT 101.375 0.855 101.525 1.005 ;
        RECT 102.720 0.855 102.870 1.005 ;
        RECT 103.270 0.855 103.420 1.005 ;
        RECT 103.975 1.790 104.125 1.940 ;
        RECT 105.170 0.855 105.320 1.005 ;
        RECT 106.770 0.945 106.920 1.095 ;
        RECT 107.275 0.945 107.425 1.095 ;
        RECT 107.745 0.945 107.895 1.095 ;
        RECT 108.215 0.945 108.365 1.095 ;
        RECT 108.655 1.115 108.805 1.265 ;
        RECT 109.700 0.855 109.850 1.005 ;
        RECT 110.055 1.365 110.205 1.515 ;
      LAYER via2 ;
        RECT 1.970 0.775 2.170 0.975 ;
        RECT 2.310 1.405 2.510 1.605 ;
        RECT 3.420 1.405 3.620 1.605 ;
        RECT 3.760 0.145 3.960 0.345 ;
        RECT 6.095 1.405 6.295 1.605 ;
        RECT 7.350 2.035 7.550 2.235 ;
        RECT 8.545 1.405 8.745 1.605 ;
        RECT 10.650 0.145 10.850 0.345 ;
        RECT 11.120 0.775 11.320 0.975 ;
        RECT 13.075 2.035 13.275 2.235 ;
        RECT 15.770 0.775 15.970 0.975 ;
        RECT 16.110 1.405 16.310 1.605 ;
        RECT 17.220 1.405 17.420 1.605 ;
        RECT 17.560 0.145 17.760 0.345 ;
        RECT 19.895 1.405 20.095 1.605 ;
        RECT 21.150 2.035 21.350 2.235 ;
        RECT 22.345 1.405 22.545 1.605 ;
        RECT 24.450 0.145 24.650 0.345 ;
        RECT 24.920 0.775 25.120 0.975 ;
        RECT 26.875 2.035 27.075 2.235 ;
        RECT 29.570 0.775 29.770 0.975 ;
        RECT 29.910 1.405 30.110 1.605 ;
        RECT 31.020 1.405 31.220 1.605 ;
        RECT 31.360 0.145 31.560 0.345 ;
        RECT 33.695 1.405 33.895 1.605 ;
        RECT 34.950 2.035 35.150 2.235 ;
        RECT 36.145 1.405 36.345 1.605 ;
        RECT 38.250 0.145 38.450 0.345 ;
        RECT 38.720 0.775 38.920 0.975 ;
        RECT 40.675 2.035 40.875 2.235 ;
        RECT 43.370 0.775 43.570 0.975 ;
        RECT 43.710 1.405 43.910 1.605 ;
        RECT 44.820 1.405 45.020 1.605 ;
        RECT 45.160 0.145 45.360 0.345 ;
        RECT 47.495 1.405 47.695 1.605 ;
        RECT 48.750 2.035 48.950 2.235 ;
        RECT 49.945 1.405 50.145 1.605 ;
        RECT 52.050 0.145 52.250 0.345 ;
        RECT 52.520 0.775 52.720 0.975 ;
        RECT 54.475 2.035 54.675 2.235 ;
        RECT 57.170 0.775 57.370 0.975 ;
        RECT 57.510 1.405 57.710 1.605 ;
        RECT 58.620 1.405 58.820 1.605 ;
        RECT 58.960 0.145 59.160 0.345 ;
        RECT 61.295 1.405 61.495 1.605 ;
        RECT 62.550 2.035 62.750 2.235 ;
        RECT 63.745 1.405 63.945 1.605 ;
        RECT 65.850 0.145 66.050 0.345 ;
        RECT 66.320 0.775 66.520 0.975 ;
        RECT 68.275 2.035 68.475 2.235 ;
        RECT 70.970 0.775 71.170 0.975 ;
        RECT 71.310 1.405 71.510 1.605 ;
        RECT 72.420 1.405 72.620 1.605 ;
        RECT 72.760 0.145 72.960 0.345 ;
        RECT 75.095 1.405 75.295 1.605 ;
        RECT 76.350 2.035 76.550 2.235 ;
        RECT 77.545 1.405 77.745 1.605 ;
        RECT 79.650 0.145 79.850 0.345 ;
        RECT 80.120 0.775 80.320 0.975 ;
        RECT 82.075 2.035 82.275 2.235 ;
        RECT 84.770 0.775 84.970 0.975 ;
        RECT 85.110 1.405 85.310 1.605 ;
        RECT 86.220 1.405 86.420 1.605 ;
        RECT 86.560 0.145 86.760 0.345 ;
        RECT 88.895 1.405 89.095 1.605 ;
        RECT 90.150 2.035 90.350 2.235 ;
        RECT 91.345 1.405 91.545 1.605 ;
        RECT 93.450 0.145 93.650 0.345 ;
        RECT 93.920 0.775 94.120 0.975 ;
        RECT 95.875 2.035 96.075 2.235 ;
        RECT 98.570 0.775 98.770 0.975 ;
        RECT 98.910 1.405 99.110 1.605 ;
        RECT 100.020 1.405 100.220 1.605 ;
        RECT 100.360 0.145 100.560 0.345 ;
        RECT 102.695 1.405 102.895 1.605 ;
        RECT 103.950 2.035 104.150 2.235 ;
        RECT 105.145 1.405 105.345 1.605 ;
        RECT 107.250 0.145 107.450 0.345 ;
        RECT 107.720 0.775 107.920 0.975 ;
        RECT 109.675 2.035 109.875 2.235 ;
  END
END nt_dcv__adder8

END LIBRARY
