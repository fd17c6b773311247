VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__adder8f
  CLASS BLOCK ;
  FOREIGN nt_dcv__adder8f 0 0 ;
  ORIGIN 0 0 ;
  SIZE 166.060 BY 2.380 ;
  SYMMETRY X ;
  PIN A[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 8.790 0.080 14.595 0.410 ;
    END
  END A[0]
  PIN A[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 29.490 0.080 35.295 0.410 ;
    END
  END A[1]
  PIN A[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 50.190 0.080 55.995 0.410 ;
    END
  END A[2]
  PIN A[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 70.890 0.080 76.695 0.410 ;
    END
  END A[3]
  PIN A[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 91.590 0.080 97.395 0.410 ;
    END
  END A[4]
  PIN A[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 112.290 0.080 118.095 0.410 ;
    END
  END A[5]
  PIN A[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 132.990 0.080 138.795 0.410 ;
    END
  END A[6]
  PIN A[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 153.690 0.080 159.495 0.410 ;
    END
  END A[7]
  PIN A_N[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.045 0.710 15.065 1.040 ;
    END
  END A_N[0]
  PIN A_N[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 30.745 0.710 35.765 1.040 ;
    END
  END A_N[1]
  PIN A_N[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 51.445 0.710 56.465 1.040 ;
    END
  END A_N[2]
  PIN A_N[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 72.145 0.710 77.165 1.040 ;
    END
  END A_N[3]
  PIN A_N[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 92.845 0.710 97.865 1.040 ;
    END
  END A_N[4]
  PIN A_N[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 113.545 0.710 118.565 1.040 ;
    END
  END A_N[5]
  PIN A_N[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 134.245 0.710 139.265 1.040 ;
    END
  END A_N[6]
  PIN A_N[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 154.945 0.710 159.965 1.040 ;
    END
  END A_N[7]
  PIN B[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 7.445 1.340 12.030 1.670 ;
    END
  END B[0]
  PIN B[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 28.145 1.340 32.730 1.670 ;
    END
  END B[1]
  PIN B[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 48.845 1.340 53.430 1.670 ;
    END
  END B[2]
  PIN B[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 69.545 1.340 74.130 1.670 ;
    END
  END B[3]
  PIN B[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 90.245 1.340 94.830 1.670 ;
    END
  END B[4]
  PIN B[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 110.945 1.340 115.530 1.670 ;
    END
  END B[5]
  PIN B[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 131.645 1.340 136.230 1.670 ;
    END
  END B[6]
  PIN B[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 152.345 1.340 156.930 1.670 ;
    END
  END B[7]
  PIN B_N[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.340 1.970 16.920 2.300 ;
    END
  END B_N[0]
  PIN B_N[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 30.040 1.970 37.620 2.300 ;
    END
  END B_N[1]
  PIN B_N[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 50.740 1.970 58.320 2.300 ;
    END
  END B_N[2]
  PIN B_N[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 71.440 1.970 79.020 2.300 ;
    END
  END B_N[3]
  PIN B_N[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 92.140 1.970 99.720 2.300 ;
    END
  END B_N[4]
  PIN B_N[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 112.840 1.970 120.420 2.300 ;
    END
  END B_N[5]
  PIN B_N[6]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 133.540 1.970 141.120 2.300 ;
    END
  END B_N[6]
  PIN B_N[7]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 154.240 1.970 161.820 2.300 ;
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
        RECT 165.780 2.450 166.060 2.590 ;
    END
  END CO
  PIN CO_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 165.780 -0.210 166.060 -0.070 ;
    END
  END CO_N
  PIN S[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.165 1.340 2.895 1.670 ;
    END
  END S[0]
  PIN S[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 22.865 1.340 23.595 1.670 ;
    END
  END S[1]
  PIN S[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 43.565 1.340 44.295 1.670 ;
    END
  END S[2]
  PIN S[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 64.265 1.340 64.995 1.670 ;
    END
  END S[3]
  PIN S[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 84.965 1.340 85.695 1.670 ;
    END
  END S[4]
  PIN S[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 105.665 1.340 106.395 1.670 ;
    END
  END S[5]
  PIN S[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 126.365 1.340 127.095 1.670 ;
    END
  END S[6]
  PIN S[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 147.065 1.340 147.795 1.670 ;
    END
  END S[7]
  PIN S_N[0]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 0.785 1.340 1.515 1.670 ;
    END
  END S_N[0]
  PIN S_N[1]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 21.485 1.340 22.215 1.670 ;
    END
  END S_N[1]
  PIN S_N[2]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 42.185 1.340 42.915 1.670 ;
    END
  END S_N[2]
  PIN S_N[3]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 62.885 1.340 63.615 1.670 ;
    END
  END S_N[3]
  PIN S_N[4]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 83.585 1.340 84.315 1.670 ;
    END
  END S_N[4]
  PIN S_N[5]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 104.285 1.340 105.015 1.670 ;
    END
  END S_N[5]
  PIN S_N[6]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 124.985 1.340 125.715 1.670 ;
    END
  END S_N[6]
  PIN S_N[7]
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 145.685 1.340 146.415 1.670 ;
    END
  END S_N[7]
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 166.060 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 166.060 0.240 ;
    END
  END VGND
  OBS
      LAYER li1 ;
        RECT 0.000 0.000 166.060 2.380 ;
      LAYER met1 ;
        RECT 0.000 0.240 166.060 2.140 ;
      LAYER met2 ;
        RECT 82.500 -0.210 98.240 -0.070 ;
        RECT 87.560 -0.070 87.700 0.770 ;
        RECT 98.100 -0.070 98.240 0.860 ;
        RECT 82.500 -0.070 82.640 1.025 ;
        RECT 87.500 0.770 87.760 1.090 ;
        RECT 98.040 0.860 98.300 1.180 ;
        RECT 82.440 1.025 82.700 1.345 ;
        RECT 89.320 0.745 89.580 1.065 ;
        RECT 96.550 0.860 96.810 1.180 ;
        RECT 81.060 1.025 81.320 1.345 ;
        RECT 81.120 1.345 81.260 2.450 ;
        RECT 89.380 1.065 89.520 2.450 ;
        RECT 96.610 1.180 96.750 2.450 ;
        RECT 81.120 2.450 96.750 2.590 ;
        RECT 126.140 0.715 126.400 0.735 ;
        RECT 126.085 0.735 126.455 1.015 ;
        RECT 126.140 1.015 126.400 1.035 ;
        RECT 146.840 0.715 147.100 0.735 ;
        RECT 146.785 0.735 147.155 1.015 ;
        RECT 146.840 1.015 147.100 1.035 ;
        RECT 83.305 0.105 83.675 0.385 ;
        RECT 83.420 0.385 83.560 0.770 ;
        RECT 83.360 0.770 83.620 1.090 ;
        RECT 91.570 0.105 91.940 0.385 ;
        RECT 91.685 0.385 91.825 0.770 ;
        RECT 91.625 0.770 91.885 1.090 ;
        RECT 102.625 0.105 102.995 0.385 ;
        RECT 102.740 0.385 102.880 0.770 ;
        RECT 102.680 0.770 102.940 1.090 ;
        RECT 104.005 0.105 104.375 0.385 ;
        RECT 104.120 0.385 104.260 0.770 ;
        RECT 104.060 0.770 104.320 1.090 ;
        RECT 112.270 0.105 112.640 0.385 ;
        RECT 112.385 0.385 112.525 0.770 ;
        RECT 112.325 0.770 112.585 1.090 ;
        RECT 123.325 0.105 123.695 0.385 ;
        RECT 123.440 0.385 123.580 0.770 ;
        RECT 123.380 0.770 123.640 1.090 ;
        RECT 124.705 0.105 125.075 0.385 ;
        RECT 124.820 0.385 124.960 0.770 ;
        RECT 124.760 0.770 125.020 1.090 ;
        RECT 132.970 0.105 133.340 0.385 ;
        RECT 133.085 0.385 133.225 0.770 ;
        RECT 133.025 0.770 133.285 1.090 ;
        RECT 144.025 0.105 144.395 0.385 ;
        RECT 144.140 0.385 144.280 0.770 ;
        RECT 144.080 0.770 144.340 1.090 ;
        RECT 145.405 0.105 145.775 0.385 ;
        RECT 145.520 0.385 145.660 0.770 ;
        RECT 145.460 0.770 145.720 1.090 ;
        RECT 153.670 0.105 154.040 0.385 ;
        RECT 153.785 0.385 153.925 0.770 ;
        RECT 153.725 0.770 153.985 1.090 ;
        RECT 164.725 0.105 165.095 0.385 ;
        RECT 164.840 0.385 164.980 0.770 ;
        RECT 164.780 0.770 165.040 1.090 ;
        RECT 92.825 0.735 93.195 1.015 ;
        RECT 92.880 1.015 93.140 1.175 ;
        RECT 113.525 0.735 113.895 1.015 ;
        RECT 113.580 1.015 113.840 1.175 ;
        RECT 134.225 0.735 134.595 1.015 ;
        RECT 134.280 1.015 134.540 1.175 ;
        RECT 154.925 0.735 155.295 1.015 ;
        RECT 154.980 1.015 155.240 1.175 ;
        RECT 97.045 0.105 97.415 0.385 ;
        RECT 97.160 0.385 97.300 0.860 ;
        RECT 97.100 0.860 97.360 1.180 ;
        RECT 97.515 0.735 97.885 1.015 ;
        RECT 97.570 1.015 97.830 1.180 ;
        RECT 117.745 0.105 118.115 0.385 ;
        RECT 117.860 0.385 118.000 0.860 ;
        RECT 117.800 0.860 118.060 1.180 ;
        RECT 118.215 0.735 118.585 1.015 ;
        RECT 118.270 1.015 118.530 1.180 ;
        RECT 138.445 0.105 138.815 0.385 ;
        RECT 138.560 0.385 138.700 0.860 ;
        RECT 138.500 0.860 138.760 1.180 ;
        RECT 138.915 0.735 139.285 1.015 ;
        RECT 138.970 1.015 139.230 1.180 ;
        RECT 159.145 0.105 159.515 0.385 ;
        RECT 159.260 0.385 159.400 0.860 ;
        RECT 159.200 0.860 159.460 1.180 ;
        RECT 159.615 0.735 159.985 1.015 ;
        RECT 159.670 1.015 159.930 1.180 ;
        RECT 84.740 0.715 85.000 0.735 ;
        RECT 84.685 0.735 85.055 1.015 ;
        RECT 84.740 1.015 85.000 1.035 ;
        RECT 103.200 -0.210 118.940 -0.070 ;
        RECT 108.260 -0.070 108.400 0.770 ;
        RECT 118.800 -0.070 118.940 0.860 ;
        RECT 103.200 -0.070 103.340 1.025 ;
        RECT 108.200 0.770 108.460 1.090 ;
        RECT 118.740 0.860 119.000 1.180 ;
        RECT 103.140 1.025 103.400 1.345 ;
        RECT 123.900 -0.210 139.640 -0.070 ;
        RECT 128.960 -0.070 129.100 0.770 ;
        RECT 139.500 -0.070 139.640 0.860 ;
        RECT 123.900 -0.070 124.040 1.025 ;
        RECT 128.900 0.770 129.160 1.090 ;
        RECT 139.440 0.860 139.700 1.180 ;
        RECT 123.840 1.025 124.100 1.345 ;
        RECT 144.600 -0.210 160.340 -0.070 ;
        RECT 149.660 -0.070 149.800 0.770 ;
        RECT 160.200 -0.070 160.340 0.860 ;
        RECT 144.600 -0.070 144.740 1.025 ;
        RECT 149.600 0.770 149.860 1.090 ;
        RECT 160.140 0.860 160.400 1.180 ;
        RECT 144.540 1.025 144.800 1.345 ;
        RECT 165.300 -0.210 165.780 -0.070 ;
        RECT 165.300 -0.070 165.440 1.025 ;
        RECT 165.240 1.025 165.500 1.345 ;
        RECT 98.425 0.105 98.795 0.385 ;
        RECT 98.540 0.385 98.680 1.030 ;
        RECT 98.480 1.030 98.740 1.350 ;
        RECT 119.125 0.105 119.495 0.385 ;
        RECT 119.240 0.385 119.380 1.030 ;
        RECT 119.180 1.030 119.440 1.350 ;
        RECT 139.825 0.105 140.195 0.385 ;
        RECT 139.940 0.385 140.080 1.030 ;
        RECT 139.880 1.030 140.140 1.350 ;
        RECT 160.525 0.105 160.895 0.385 ;
        RECT 160.640 0.385 160.780 1.030 ;
        RECT 160.580 1.030 160.840 1.350 ;
        RECT 83.820 0.995 84.080 1.365 ;
        RECT 83.765 1.365 84.135 1.645 ;
        RECT 85.200 0.995 85.460 1.365 ;
        RECT 85.145 1.365 85.515 1.645 ;
        RECT 90.280 0.770 90.540 1.090 ;
        RECT 90.340 1.090 90.480 1.365 ;
        RECT 90.225 1.365 90.595 1.645 ;
        RECT 94.535 0.770 94.795 1.090 ;
        RECT 94.595 1.090 94.735 1.365 ;
        RECT 94.480 1.365 94.850 1.645 ;
        RECT 104.520 0.995 104.780 1.365 ;
        RECT 104.465 1.365 104.835 1.645 ;
        RECT 105.900 0.995 106.160 1.365 ;
        RECT 105.845 1.365 106.215 1.645 ;
        RECT 110.980 0.770 111.240 1.090 ;
        RECT 111.040 1.090 111.180 1.365 ;
        RECT 110.925 1.365 111.295 1.645 ;
        RECT 115.235 0.770 115.495 1.090 ;
        RECT 115.295 1.090 115.435 1.365 ;
        RECT 115.180 1.365 115.550 1.645 ;
        RECT 125.220 0.995 125.480 1.365 ;
        RECT 125.165 1.365 125.535 1.645 ;
        RECT 126.600 0.995 126.860 1.365 ;
        RECT 126.545 1.365 126.915 1.645 ;
        RECT 131.680 0.770 131.940 1.090 ;
        RECT 131.740 1.090 131.880 1.365 ;
        RECT 131.625 1.365 131.995 1.645 ;
        RECT 135.935 0.770 136.195 1.090 ;
        RECT 135.995 1.090 136.135 1.365 ;
        RECT 135.880 1.365 136.250 1.645 ;
        RECT 145.920 0.995 146.180 1.365 ;
        RECT 145.865 1.365 146.235 1.645 ;
        RECT 147.300 0.995 147.560 1.365 ;
        RECT 147.245 1.365 147.615 1.645 ;
        RECT 152.380 0.770 152.640 1.090 ;
        RECT 152.440 1.090 152.580 1.365 ;
        RECT 152.325 1.365 152.695 1.645 ;
        RECT 156.635 0.770 156.895 1.090 ;
        RECT 156.695 1.090 156.835 1.365 ;
        RECT 156.580 1.365 156.950 1.645 ;
        RECT 87.845 0.105 88.215 0.385 ;
        RECT 87.960 0.385 88.100 1.370 ;
        RECT 87.900 1.370 88.160 1.690 ;
        RECT 108.545 0.105 108.915 0.385 ;
        RECT 108.660 0.385 108.800 1.370 ;
        RECT 108.600 1.370 108.860 1.690 ;
        RECT 129.245 0.105 129.615 0.385 ;
        RECT 129.360 0.385 129.500 1.370 ;
        RECT 129.300 1.370 129.560 1.690 ;
        RECT 149.945 0.105 150.315 0.385 ;
        RECT 150.060 0.385 150.200 1.370 ;
        RECT 150.000 1.370 150.260 1.690 ;
        RECT 88.890 0.690 89.170 1.060 ;
        RECT 88.960 1.060 89.100 1.705 ;
        RECT 88.900 1.705 89.160 2.025 ;
        RECT 109.590 0.690 109.870 1.060 ;
        RECT 109.660 1.060 109.800 1.705 ;
        RECT 109.600 1.705 109.860 2.025 ;
        RECT 130.290 0.690 130.570 1.060 ;
        RECT 130.360 1.060 130.500 1.705 ;
        RECT 130.300 1.705 130.560 2.025 ;
        RECT 150.990 0.690 151.270 1.060 ;
        RECT 151.060 1.060 151.200 1.705 ;
        RECT 151.000 1.705 151.260 2.025 ;
        RECT 92.175 0.770 92.435 1.090 ;
        RECT 92.235 1.090 92.375 1.995 ;
        RECT 92.120 1.995 92.490 2.275 ;
        RECT 99.425 0.770 99.685 1.090 ;
        RECT 99.485 1.090 99.625 1.995 ;
        RECT 99.370 1.995 99.740 2.275 ;
        RECT 100.270 1.320 100.530 1.640 ;
        RECT 100.330 1.640 100.470 1.995 ;
        RECT 100.215 1.995 100.585 2.275 ;
        RECT 101.300 0.770 101.560 1.090 ;
        RECT 101.360 1.090 101.500 1.995 ;
        RECT 101.245 1.995 101.615 2.275 ;
        RECT 112.875 0.770 113.135 1.090 ;
        RECT 112.935 1.090 113.075 1.995 ;
        RECT 112.820 1.995 113.190 2.275 ;
        RECT 120.125 0.770 120.385 1.090 ;
        RECT 120.185 1.090 120.325 1.995 ;
        RECT 120.070 1.995 120.440 2.275 ;
        RECT 120.970 1.320 121.230 1.640 ;
        RECT 121.030 1.640 121.170 1.995 ;
        RECT 120.915 1.995 121.285 2.275 ;
        RECT 122.000 0.770 122.260 1.090 ;
        RECT 122.060 1.090 122.200 1.995 ;
        RECT 121.945 1.995 122.315 2.275 ;
        RECT 133.575 0.770 133.835 1.090 ;
        RECT 133.635 1.090 133.775 1.995 ;
        RECT 133.520 1.995 133.890 2.275 ;
        RECT 140.825 0.770 141.085 1.090 ;
        RECT 140.885 1.090 141.025 1.995 ;
        RECT 140.770 1.995 141.140 2.275 ;
        RECT 141.670 1.320 141.930 1.640 ;
        RECT 141.730 1.640 141.870 1.995 ;
        RECT 141.615 1.995 141.985 2.275 ;
        RECT 142.700 0.770 142.960 1.090 ;
        RECT 142.760 1.090 142.900 1.995 ;
        RECT 142.645 1.995 143.015 2.275 ;
        RECT 154.275 0.770 154.535 1.090 ;
        RECT 154.335 1.090 154.475 1.995 ;
        RECT 154.220 1.995 154.590 2.275 ;
        RECT 161.525 0.770 161.785 1.090 ;
        RECT 161.585 1.090 161.725 1.995 ;
        RECT 161.470 1.995 161.840 2.275 ;
        RECT 162.370 1.320 162.630 1.640 ;
        RECT 162.430 1.640 162.570 1.995 ;
        RECT 162.315 1.995 162.685 2.275 ;
        RECT 163.400 0.770 163.660 1.090 ;
        RECT 163.460 1.090 163.600 1.995 ;
        RECT 163.345 1.995 163.715 2.275 ;
        RECT 105.440 0.715 105.700 0.735 ;
        RECT 105.385 0.735 105.755 1.015 ;
        RECT 105.440 1.015 105.700 1.035 ;
        RECT 110.020 0.745 110.280 1.065 ;
        RECT 117.250 0.860 117.510 1.180 ;
        RECT 101.760 1.025 102.020 1.345 ;
        RECT 101.820 1.345 101.960 2.450 ;
        RECT 110.080 1.065 110.220 2.450 ;
        RECT 117.310 1.180 117.450 2.450 ;
        RECT 101.820 2.450 117.450 2.590 ;
        RECT 130.720 0.745 130.980 1.065 ;
        RECT 137.950 0.860 138.210 1.180 ;
        RECT 122.460 1.025 122.720 1.345 ;
        RECT 122.520 1.345 122.660 2.450 ;
        RECT 130.780 1.065 130.920 2.450 ;
        RECT 138.010 1.180 138.150 2.450 ;
        RECT 122.520 2.450 138.150 2.590 ;
        RECT 151.420 0.745 151.680 1.065 ;
        RECT 158.650 0.860 158.910 1.180 ;
        RECT 143.160 1.025 143.420 1.345 ;
        RECT 143.220 1.345 143.360 2.450 ;
        RECT 151.480 1.065 151.620 2.450 ;
        RECT 158.710 1.180 158.850 2.450 ;
        RECT 143.220 2.450 158.850 2.590 ;
        RECT 163.860 1.025 164.120 1.345 ;
        RECT 163.920 1.345 164.060 2.450 ;
        RECT 163.920 2.450 165.780 2.590 ;
        RECT 43.800 0.995 44.060 1.365 ;
        RECT 43.745 1.365 44.115 1.645 ;
        RECT 48.880 0.770 49.140 1.090 ;
        RECT 48.940 1.090 49.080 1.365 ;
        RECT 48.825 1.365 49.195 1.645 ;
        RECT 53.135 0.770 53.395 1.090 ;
        RECT 53.195 1.090 53.335 1.365 ;
        RECT 53.080 1.365 53.450 1.645 ;
        RECT 63.120 0.995 63.380 1.365 ;
        RECT 63.065 1.365 63.435 1.645 ;
        RECT 64.500 0.995 64.760 1.365 ;
        RECT 64.445 1.365 64.815 1.645 ;
        RECT 69.580 0.770 69.840 1.090 ;
        RECT 69.640 1.090 69.780 1.365 ;
        RECT 69.525 1.365 69.895 1.645 ;
        RECT 73.835 0.770 74.095 1.090 ;
        RECT 73.895 1.090 74.035 1.365 ;
        RECT 73.780 1.365 74.150 1.645 ;
        RECT 62.605 0.105 62.975 0.385 ;
        RECT 62.720 0.385 62.860 0.770 ;
        RECT 62.660 0.770 62.920 1.090 ;
        RECT 70.870 0.105 71.240 0.385 ;
        RECT 70.985 0.385 71.125 0.770 ;
        RECT 70.925 0.770 71.185 1.090 ;
        RECT 81.925 0.105 82.295 0.385 ;
        RECT 82.040 0.385 82.180 0.770 ;
        RECT 81.980 0.770 82.240 1.090 ;
        RECT 14.245 0.105 14.615 0.385 ;
        RECT 14.360 0.385 14.500 0.860 ;
        RECT 14.300 0.860 14.560 1.180 ;
        RECT 14.715 0.735 15.085 1.015 ;
        RECT 14.770 1.015 15.030 1.180 ;
        RECT 0.280 -0.210 15.440 -0.070 ;
        RECT 4.760 -0.070 4.900 0.770 ;
        RECT 15.300 -0.070 15.440 0.860 ;
        RECT 4.700 0.770 4.960 1.090 ;
        RECT 15.240 0.860 15.500 1.180 ;
        RECT 34.945 0.105 35.315 0.385 ;
        RECT 35.060 0.385 35.200 0.860 ;
        RECT 35.000 0.860 35.260 1.180 ;
        RECT 35.415 0.735 35.785 1.015 ;
        RECT 35.470 1.015 35.730 1.180 ;
        RECT 55.645 0.105 56.015 0.385 ;
        RECT 55.760 0.385 55.900 0.860 ;
        RECT 55.700 0.860 55.960 1.180 ;
        RECT 56.115 0.735 56.485 1.015 ;
        RECT 56.170 1.015 56.430 1.180 ;
        RECT 76.345 0.105 76.715 0.385 ;
        RECT 76.460 0.385 76.600 0.860 ;
        RECT 76.400 0.860 76.660 1.180 ;
        RECT 76.815 0.735 77.185 1.015 ;
        RECT 76.870 1.015 77.130 1.180 ;
        RECT 1.940 0.715 2.200 0.735 ;
        RECT 1.885 0.735 2.255 1.015 ;
        RECT 1.940 1.015 2.200 1.035 ;
        RECT 22.640 0.715 22.900 0.735 ;
        RECT 22.585 0.735 22.955 1.015 ;
        RECT 22.640 1.015 22.900 1.035 ;
        RECT 43.340 0.715 43.600 0.735 ;
        RECT 43.285 0.735 43.655 1.015 ;
        RECT 43.340 1.015 43.600 1.035 ;
        RECT 64.040 0.715 64.300 0.735 ;
        RECT 63.985 0.735 64.355 1.015 ;
        RECT 64.040 1.015 64.300 1.035 ;
        RECT 5.045 0.105 5.415 0.385 ;
        RECT 5.160 0.385 5.300 1.370 ;
        RECT 5.100 1.370 5.360 1.690 ;
        RECT 25.745 0.105 26.115 0.385 ;
        RECT 25.860 0.385 26.000 1.370 ;
        RECT 25.800 1.370 26.060 1.690 ;
        RECT 46.445 0.105 46.815 0.385 ;
        RECT 46.560 0.385 46.700 1.370 ;
        RECT 46.500 1.370 46.760 1.690 ;
        RECT 67.145 0.105 67.515 0.385 ;
        RECT 67.260 0.385 67.400 1.370 ;
        RECT 67.200 1.370 67.460 1.690 ;
        RECT 0.505 0.105 0.875 0.385 ;
        RECT 0.620 0.385 0.760 0.770 ;
        RECT 0.560 0.770 0.820 1.090 ;
        RECT 8.770 0.105 9.140 0.385 ;
        RECT 8.885 0.385 9.025 0.770 ;
        RECT 8.825 0.770 9.085 1.090 ;
        RECT 19.825 0.105 20.195 0.385 ;
        RECT 19.940 0.385 20.080 0.770 ;
        RECT 19.880 0.770 20.140 1.090 ;
        RECT 21.205 0.105 21.575 0.385 ;
        RECT 21.320 0.385 21.460 0.770 ;
        RECT 21.260 0.770 21.520 1.090 ;
        RECT 6.090 0.690 6.370 1.060 ;
        RECT 6.160 1.060 6.300 1.705 ;
        RECT 6.100 1.705 6.360 2.025 ;
        RECT 26.790 0.690 27.070 1.060 ;
        RECT 26.860 1.060 27.000 1.705 ;
        RECT 26.800 1.705 27.060 2.025 ;
        RECT 47.490 0.690 47.770 1.060 ;
        RECT 47.560 1.060 47.700 1.705 ;
        RECT 47.500 1.705 47.760 2.025 ;
        RECT 68.190 0.690 68.470 1.060 ;
        RECT 68.260 1.060 68.400 1.705 ;
        RECT 68.200 1.705 68.460 2.025 ;
        RECT 20.400 -0.210 36.140 -0.070 ;
        RECT 25.460 -0.070 25.600 0.770 ;
        RECT 36.000 -0.070 36.140 0.860 ;
        RECT 20.400 -0.070 20.540 1.025 ;
        RECT 25.400 0.770 25.660 1.090 ;
        RECT 35.940 0.860 36.200 1.180 ;
        RECT 20.340 1.025 20.600 1.345 ;
        RECT 41.100 -0.210 56.840 -0.070 ;
        RECT 46.160 -0.070 46.300 0.770 ;
        RECT 56.700 -0.070 56.840 0.860 ;
        RECT 41.100 -0.070 41.240 1.025 ;
        RECT 46.100 0.770 46.360 1.090 ;
        RECT 56.640 0.860 56.900 1.180 ;
        RECT 41.040 1.025 41.300 1.345 ;
        RECT 61.800 -0.210 77.540 -0.070 ;
        RECT 66.860 -0.070 67.000 0.770 ;
        RECT 77.400 -0.070 77.540 0.860 ;
        RECT 61.800 -0.070 61.940 1.025 ;
        RECT 66.800 0.770 67.060 1.090 ;
        RECT 77.340 0.860 77.600 1.180 ;
        RECT 61.740 1.025 62.000 1.345 ;
        RECT 29.470 0.105 29.840 0.385 ;
        RECT 29.585 0.385 29.725 0.770 ;
        RECT 29.525 0.770 29.785 1.090 ;
        RECT 9.375 0.770 9.635 1.090 ;
        RECT 9.435 1.090 9.575 1.995 ;
        RECT 9.320 1.995 9.690 2.275 ;
        RECT 16.625 0.770 16.885 1.090 ;
        RECT 16.685 1.090 16.825 1.995 ;
        RECT 16.570 1.995 16.940 2.275 ;
        RECT 17.470 1.320 17.730 1.640 ;
        RECT 17.530 1.640 17.670 1.995 ;
        RECT 17.415 1.995 17.785 2.275 ;
        RECT 18.500 0.770 18.760 1.090 ;
        RECT 18.560 1.090 18.700 1.995 ;
        RECT 18.445 1.995 18.815 2.275 ;
        RECT 30.075 0.770 30.335 1.090 ;
        RECT 30.135 1.090 30.275 1.995 ;
        RECT 30.020 1.995 30.390 2.275 ;
        RECT 37.325 0.770 37.585 1.090 ;
        RECT 37.385 1.090 37.525 1.995 ;
        RECT 37.270 1.995 37.640 2.275 ;
        RECT 38.170 1.320 38.430 1.640 ;
        RECT 38.230 1.640 38.370 1.995 ;
        RECT 38.115 1.995 38.485 2.275 ;
        RECT 39.200 0.770 39.460 1.090 ;
        RECT 39.260 1.090 39.400 1.995 ;
        RECT 39.145 1.995 39.515 2.275 ;
        RECT 50.775 0.770 51.035 1.090 ;
        RECT 50.835 1.090 50.975 1.995 ;
        RECT 50.720 1.995 51.090 2.275 ;
        RECT 58.025 0.770 58.285 1.090 ;
        RECT 58.085 1.090 58.225 1.995 ;
        RECT 57.970 1.995 58.340 2.275 ;
        RECT 58.870 1.320 59.130 1.640 ;
        RECT 58.930 1.640 59.070 1.995 ;
        RECT 58.815 1.995 59.185 2.275 ;
        RECT 59.900 0.770 60.160 1.090 ;
        RECT 59.960 1.090 60.100 1.995 ;
        RECT 59.845 1.995 60.215 2.275 ;
        RECT 71.475 0.770 71.735 1.090 ;
        RECT 71.535 1.090 71.675 1.995 ;
        RECT 71.420 1.995 71.790 2.275 ;
        RECT 78.725 0.770 78.985 1.090 ;
        RECT 78.785 1.090 78.925 1.995 ;
        RECT 78.670 1.995 79.040 2.275 ;
        RECT 79.570 1.320 79.830 1.640 ;
        RECT 79.630 1.640 79.770 1.995 ;
        RECT 79.515 1.995 79.885 2.275 ;
        RECT 80.600 0.770 80.860 1.090 ;
        RECT 80.660 1.090 80.800 1.995 ;
        RECT 80.545 1.995 80.915 2.275 ;
        RECT 40.525 0.105 40.895 0.385 ;
        RECT 40.640 0.385 40.780 0.770 ;
        RECT 40.580 0.770 40.840 1.090 ;
        RECT 41.905 0.105 42.275 0.385 ;
        RECT 42.020 0.385 42.160 0.770 ;
        RECT 41.960 0.770 42.220 1.090 ;
        RECT 50.170 0.105 50.540 0.385 ;
        RECT 50.285 0.385 50.425 0.770 ;
        RECT 50.225 0.770 50.485 1.090 ;
        RECT 10.025 0.735 10.395 1.015 ;
        RECT 10.080 1.015 10.340 1.175 ;
        RECT 15.625 0.105 15.995 0.385 ;
        RECT 15.740 0.385 15.880 1.030 ;
        RECT 15.680 1.030 15.940 1.350 ;
        RECT 36.325 0.105 36.695 0.385 ;
        RECT 36.440 0.385 36.580 1.030 ;
        RECT 36.380 1.030 36.640 1.350 ;
        RECT 57.025 0.105 57.395 0.385 ;
        RECT 57.140 0.385 57.280 1.030 ;
        RECT 57.080 1.030 57.340 1.350 ;
        RECT 77.725 0.105 78.095 0.385 ;
        RECT 77.840 0.385 77.980 1.030 ;
        RECT 77.780 1.030 78.040 1.350 ;
        RECT 30.725 0.735 31.095 1.015 ;
        RECT 30.780 1.015 31.040 1.175 ;
        RECT 51.425 0.735 51.795 1.015 ;
        RECT 51.480 1.015 51.740 1.175 ;
        RECT 72.125 0.735 72.495 1.015 ;
        RECT 72.180 1.015 72.440 1.175 ;
        RECT 61.225 0.105 61.595 0.385 ;
        RECT 61.340 0.385 61.480 0.770 ;
        RECT 61.280 0.770 61.540 1.090 ;
        RECT 1.020 0.995 1.280 1.365 ;
        RECT 0.965 1.365 1.335 1.645 ;
        RECT 2.400 0.995 2.660 1.365 ;
        RECT 2.345 1.365 2.715 1.645 ;
        RECT 7.480 0.770 7.740 1.090 ;
        RECT 7.540 1.090 7.680 1.365 ;
        RECT 7.425 1.365 7.795 1.645 ;
        RECT 11.735 0.770 11.995 1.090 ;
        RECT 11.795 1.090 11.935 1.365 ;
        RECT 11.680 1.365 12.050 1.645 ;
        RECT 6.520 0.745 6.780 1.065 ;
        RECT 13.750 0.860 14.010 1.180 ;
        RECT 6.580 1.065 6.720 2.450 ;
        RECT 13.810 1.180 13.950 2.450 ;
        RECT 0.280 2.450 13.950 2.590 ;
        RECT 27.220 0.745 27.480 1.065 ;
        RECT 34.450 0.860 34.710 1.180 ;
        RECT 18.960 1.025 19.220 1.345 ;
        RECT 19.020 1.345 19.160 2.450 ;
        RECT 27.280 1.065 27.420 2.450 ;
        RECT 34.510 1.180 34.650 2.450 ;
        RECT 19.020 2.450 34.650 2.590 ;
        RECT 47.920 0.745 48.180 1.065 ;
        RECT 55.150 0.860 55.410 1.180 ;
        RECT 39.660 1.025 39.920 1.345 ;
        RECT 39.720 1.345 39.860 2.450 ;
        RECT 47.980 1.065 48.120 2.450 ;
        RECT 55.210 1.180 55.350 2.450 ;
        RECT 39.720 2.450 55.350 2.590 ;
        RECT 68.620 0.745 68.880 1.065 ;
        RECT 75.850 0.860 76.110 1.180 ;
        RECT 60.360 1.025 60.620 1.345 ;
        RECT 60.420 1.345 60.560 2.450 ;
        RECT 68.680 1.065 68.820 2.450 ;
        RECT 75.910 1.180 76.050 2.450 ;
        RECT 60.420 2.450 76.050 2.590 ;
        RECT 21.720 0.995 21.980 1.365 ;
        RECT 21.665 1.365 22.035 1.645 ;
        RECT 23.100 0.995 23.360 1.365 ;
        RECT 23.045 1.365 23.415 1.645 ;
        RECT 28.180 0.770 28.440 1.090 ;
        RECT 28.240 1.090 28.380 1.365 ;
        RECT 28.125 1.365 28.495 1.645 ;
        RECT 32.435 0.770 32.695 1.090 ;
        RECT 32.495 1.090 32.635 1.365 ;
        RECT 32.380 1.365 32.750 1.645 ;
        RECT 42.420 0.995 42.680 1.365 ;
        RECT 42.365 1.365 42.735 1.645 ;
      LAYER met3 ;
        RECT 0.525 0.080 5.395 0.410 ;
        RECT 1.905 0.710 6.395 1.040 ;
        RECT 15.645 0.080 20.175 0.410 ;
        RECT 17.435 1.970 18.795 2.300 ;
        RECT 21.225 0.080 26.095 0.410 ;
        RECT 22.605 0.710 27.095 1.040 ;
        RECT 36.345 0.080 40.875 0.410 ;
        RECT 38.135 1.970 39.495 2.300 ;
        RECT 41.925 0.080 46.795 0.410 ;
        RECT 43.305 0.710 47.795 1.040 ;
        RECT 57.045 0.080 61.575 0.410 ;
        RECT 58.835 1.970 60.195 2.300 ;
        RECT 62.625 0.080 67.495 0.410 ;
        RECT 64.005 0.710 68.495 1.040 ;
        RECT 77.745 0.080 82.275 0.410 ;
        RECT 79.535 1.970 80.895 2.300 ;
        RECT 83.325 0.080 88.195 0.410 ;
        RECT 84.705 0.710 89.195 1.040 ;
        RECT 98.445 0.080 102.975 0.410 ;
        RECT 100.235 1.970 101.595 2.300 ;
        RECT 104.025 0.080 108.895 0.410 ;
        RECT 105.405 0.710 109.895 1.040 ;
        RECT 119.145 0.080 123.675 0.410 ;
        RECT 120.935 1.970 122.295 2.300 ;
        RECT 124.725 0.080 129.595 0.410 ;
        RECT 126.105 0.710 130.595 1.040 ;
        RECT 139.845 0.080 144.375 0.410 ;
        RECT 141.635 1.970 142.995 2.300 ;
        RECT 145.425 0.080 150.295 0.410 ;
        RECT 146.805 0.710 151.295 1.040 ;
        RECT 160.545 0.080 165.075 0.410 ;
        RECT 162.335 1.970 163.695 2.300 ;
      LAYER via ;
        RECT 0.615 0.855 0.765 1.005 ;
        RECT 1.075 1.080 1.225 1.230 ;
        RECT 1.995 0.800 2.145 0.950 ;
        RECT 2.455 1.080 2.605 1.230 ;
        RECT 4.755 0.855 4.905 1.005 ;
        RECT 5.155 1.455 5.305 1.605 ;
        RECT 6.155 1.790 6.305 1.940 ;
        RECT 6.575 0.830 6.725 0.980 ;
        RECT 7.535 0.855 7.685 1.005 ;
        RECT 8.880 0.855 9.030 1.005 ;
        RECT 9.430 0.855 9.580 1.005 ;
        RECT 10.135 0.940 10.285 1.090 ;
        RECT 11.790 0.855 11.940 1.005 ;
        RECT 13.805 0.945 13.955 1.095 ;
        RECT 14.355 0.945 14.505 1.095 ;
        RECT 14.825 0.945 14.975 1.095 ;
        RECT 15.295 0.945 15.445 1.095 ;
        RECT 15.735 1.115 15.885 1.265 ;
        RECT 16.680 0.855 16.830 1.005 ;
        RECT 17.525 1.405 17.675 1.555 ;
        RECT 18.555 0.855 18.705 1.005 ;
        RECT 19.015 1.110 19.165 1.260 ;
        RECT 19.935 0.855 20.085 1.005 ;
        RECT 20.395 1.110 20.545 1.260 ;
        RECT 21.315 0.855 21.465 1.005 ;
        RECT 21.775 1.080 21.925 1.230 ;
        RECT 22.695 0.800 22.845 0.950 ;
        RECT 23.155 1.080 23.305 1.230 ;
        RECT 25.455 0.855 25.605 1.005 ;
        RECT 25.855 1.455 26.005 1.605 ;
        RECT 26.855 1.790 27.005 1.940 ;
        RECT 27.275 0.830 27.425 0.980 ;
        RECT 28.235 0.855 28.385 1.005 ;
        RECT 29.580 0.855 29.730 1.005 ;
        RECT 30.130 0.855 30.280 1.005 ;
        RECT 30.835 0.940 30.985 1.090 ;
        RECT 32.490 0.855 32.640 1.005 ;
        RECT 34.505 0.945 34.655 1.095 ;
        RECT 35.055 0.945 35.205 1.095 ;
        RECT 35.525 0.945 35.675 1.095 ;
        RECT 35.995 0.945 36.145 1.095 ;
        RECT 36.435 1.115 36.585 1.265 ;
        RECT 37.380 0.855 37.530 1.005 ;
        RECT 38.225 1.405 38.375 1.555 ;
        RECT 39.255 0.855 39.405 1.005 ;
        RECT 39.715 1.110 39.865 1.260 ;
        RECT 40.635 0.855 40.785 1.005 ;
        RECT 41.095 1.110 41.245 1.260 ;
        RECT 42.015 0.855 42.165 1.005 ;
        RECT 42.475 1.080 42.625 1.230 ;
        RECT 43.395 0.800 43.545 0.950 ;
        RECT 43.855 1.080 44.005 1.230 ;
        RECT 46.155 0.855 46.305 1.005 ;
        RECT 46.555 1.455 46.705 1.605 ;
        RECT 47.555 1.790 47.705 1.940 ;
        RECT 47.975 0.830 48.125 0.980 ;
        RECT 48.935 0.855 49.085 1.005 ;
        RECT 50.280 0.855 50.430 1.005 ;
        RECT 50.830 0.855 50.980 1.005 ;
        RECT 51.535 0.940 51.685 1.090 ;
        RECT 53.190 0.855 53.340 1.005 ;
        RECT 55.205 0.945 55.355 1.095 ;
        RECT 55.755 0.945 55.905 1.095 ;
        RECT 56.225 0.945 56.375 1.095 ;
        RECT 56.695 0.945 56.845 1.095 ;
        RECT 57.135 1.115 57.285 1.265 ;
        RECT 58.080 0.855 58.230 1.005 ;
        RECT 58.925 1.405 59.075 1.555 ;
        RECT 59.955 0.855 60.105 1.005 ;
        RECT 60.415 1.110 60.565 1.260 ;
        RECT 61.335 0.855 61.485 1.005 ;
        RECT 61.795 1.110 61.945 1.260 ;
        RECT 62.715 0.855 62.865 1.005 ;
        RECT 63.175 1.080 63.325 1.230 ;
        RECT 64.095 0.800 64.245 0.950 ;
        RECT 64.555 1.080 64.705 1.230 ;
        RECT 66.855 0.855 67.005 1.005 ;
        RECT 67.255 1.455 67.405 1.605 ;
        RECT 68.255 1.790 68.405 1.940 ;
        RECT 68.675 0.830 68.825 0.980 ;
        RECT 69.635 0.855 69.785 1.005 ;
        RECT 70.980 0.855 71.130 1.005 ;
        RECT 71.530 0.855 71.680 1.005 ;
        RECT 72.235 0.940 72.385 1.090 ;
        RECT 73.890 0.855 74.040 1.005 ;
        RECT 75.905 0.945 76.055 1.095 ;
        RECT 76.455 0.945 76.605 1.095 ;
        RECT 76.925 0.945 77.075 1.095 ;
        RECT 77.395 0.945 77.545 1.095 ;
        RECT 77.835 1.115 77.985 1.265 ;
        RECT 78.780 0.855 78.930 1.005 ;
        RECT 79.625 1.405 79.775 1.555 ;
        RECT 80.655 0.855 80.805 1.005 ;
        RECT 81.115 1.110 81.265 1.260 ;
        RECT 82.035 0.855 82.185 1.005 ;
        RECT 82.495 1.110 82.645 1.260 ;
        RECT 83.415 0.855 83.565 1.005 ;
        RECT 83.875 1.080 84.025 1.230 ;
        RECT 84.795 0.800 84.945 0.950 ;
        RECT 85.255 1.080 85.405 1.230 ;
        RECT 87.555 0.855 87.705 1.005 ;
        RECT 87.955 1.455 88.105 1.605 ;
        RECT 88.955 1.790 89.105 1.940 ;
        RECT 89.375 0.830 89.525 0.980 ;
        RECT 90.335 0.855 90.485 1.005 ;
        RECT 91.680 0.855 91.830 1.005 ;
        RECT 92.230 0.855 92.380 1.005 ;
        RECT 92.935 0.940 93.085 1.090 ;
        RECT 94.590 0.855 94.740 1.005 ;
        RECT 96.605 0.945 96.755 1.095 ;
        RECT 97.155 0.945 97.305 1.095 ;
        RECT 97.625 0.945 97.775 1.095 ;
        RECT 98.095 0.945 98.245 1.095 ;
        RECT 98.535 1.115 98.685 1.265 ;
        RECT 99.480 0.855 99.630 1.005 ;
        RECT 100.325 1.405 100.475 1.555 ;
        RECT 101.355 0.855 101.505 1.005 ;
        RECT 101.815 1.110 101.965 1.260 ;
        RECT 102.735 0.855 102.885 1.005 ;
        RECT 103.195 1.110 103.345 1.260 ;
        RECT 104.115 0.855 104.265 1.005 ;
        RECT 104.575 1.080 104.725 1.230 ;
        RECT 105.495 0.800 105.645 0.950 ;
        RECT 105.955 1.080 106.105 1.230 ;
        RECT 108.255 0.855 108.405 1.005 ;
        RECT 108.655 1.455 108.805 1.605 ;
        RECT 109.655 1.790 109.805 1.940 ;
        RECT 110.075 0.830 110.225 0.980 ;
        RECT 111.035 0.855 111.185 1.005 ;
        RECT 112.380 0.855 112.530 1.005 ;
        RECT 112.930 0.855 113.080 1.005 ;
        RECT 113.635 0.940 113.785 1.090 ;
        RECT 115.290 0.855 115.440 1.005 ;
        RECT 117.305 0.945 117.455 1.095 ;
        RECT 117.855 0.945 118.005 1.095 ;
        RECT 118.325 0.945 118.475 1.095 ;
        RECT 118.795 0.945 118.945 1.095 ;
        RECT 119.235 1.115 119.385 1.265 ;
        RECT 120.180 0.855 120.330 1.005 ;
        RECT 121.025 1.405 121.175 1.555 ;
        RECT 122.055 0.855 122.205 1.005 ;
        RECT 122.515 1.110 122.665 1.260 ;
        RECT 123.435 0.855 123.585 1.005 ;
        RECT 123.895 1.110 124.045 1.260 ;
        RECT 124.815 0.855 124.965 1.005 ;
        RECT 125.275 1.080 125.425 1.230 ;
        RECT 126.195 0.800 126.345 0.950 ;
        RECT 126.655 1.080 126.805 1.230 ;
        RECT 128.955 0.855 129.105 1.005 ;
        RECT 129.355 1.455 129.505 1.605 ;
        RECT 130.355 1.790 130.505 1.940 ;
        RECT 130.775 0.830 130.925 0.980 ;
        RECT 131.735 0.855 131.885 1.005 ;
        RECT 133.080 0.855 133.230 1.005 ;
        RECT 133.630 0.855 133.780 1.005 ;
        RECT 134.335 0.940 134.485 1.090 ;
        RECT 135.990 0.855 136.140 1.005 ;
        RECT 138.005 0.945 138.155 1.095 ;
        RECT 138.555 0.945 138.705 1.095 ;
        RECT 139.025 0.945 139.175 1.095 ;
        RECT 139.495 0.945 139.645 1.095 ;
        RECT 139.935 1.115 140.085 1.265 ;
        RECT 140.880 0.855 141.030 1.005 ;
        RECT 141.725 1.405 141.875 1.555 ;
        RECT 142.755 0.855 142.905 1.005 ;
        RECT 143.215 1.110 143.365 1.260 ;
        RECT 144.135 0.855 144.285 1.005 ;
        RECT 144.595 1.110 144.745 1.260 ;
        RECT 145.515 0.855 145.665 1.005 ;
        RECT 145.975 1.080 146.125 1.230 ;
        RECT 146.895 0.800 147.045 0.950 ;
        RECT 147.355 1.080 147.505 1.230 ;
        RECT 149.655 0.855 149.805 1.005 ;
        RECT 150.055 1.455 150.205 1.605 ;
        RECT 151.055 1.790 151.205 1.940 ;
        RECT 151.475 0.830 151.625 0.980 ;
        RECT 152.435 0.855 152.585 1.005 ;
        RECT 153.780 0.855 153.930 1.005 ;
        RECT 154.330 0.855 154.480 1.005 ;
        RECT 155.035 0.940 155.185 1.090 ;
        RECT 156.690 0.855 156.840 1.005 ;
        RECT 158.705 0.945 158.855 1.095 ;
        RECT 159.255 0.945 159.405 1.095 ;
        RECT 159.725 0.945 159.875 1.095 ;
        RECT 160.195 0.945 160.345 1.095 ;
        RECT 160.635 1.115 160.785 1.265 ;
        RECT 161.580 0.855 161.730 1.005 ;
        RECT 162.425 1.405 162.575 1.555 ;
        RECT 163.455 0.855 163.605 1.005 ;
        RECT 163.915 1.110 164.065 1.260 ;
        RECT 164.835 0.855 164.985 1.005 ;
        RECT 165.295 1.110 165.445 1.260 ;
      LAYER via2 ;
        RECT 0.590 0.145 0.790 0.345 ;
        RECT 1.050 1.405 1.250 1.605 ;
        RECT 1.970 0.775 2.170 0.975 ;
        RECT 2.430 1.405 2.630 1.605 ;
        RECT 5.130 0.145 5.330 0.345 ;
        RECT 6.130 0.775 6.330 0.975 ;
        RECT 7.510 1.405 7.710 1.605 ;
        RECT 8.855 0.145 9.055 0.345 ;
        RECT 9.405 2.035 9.605 2.235 ;
        RECT 10.110 0.775 10.310 0.975 ;
        RECT 11.765 1.405 11.965 1.605 ;
        RECT 14.330 0.145 14.530 0.345 ;
        RECT 14.800 0.775 15.000 0.975 ;
        RECT 15.710 0.145 15.910 0.345 ;
        RECT 16.655 2.035 16.855 2.235 ;
        RECT 17.500 2.035 17.700 2.235 ;
        RECT 18.530 2.035 18.730 2.235 ;
        RECT 19.910 0.145 20.110 0.345 ;
        RECT 21.290 0.145 21.490 0.345 ;
        RECT 21.750 1.405 21.950 1.605 ;
        RECT 22.670 0.775 22.870 0.975 ;
        RECT 23.130 1.405 23.330 1.605 ;
        RECT 25.830 0.145 26.030 0.345 ;
        RECT 26.830 0.775 27.030 0.975 ;
        RECT 28.210 1.405 28.410 1.605 ;
        RECT 29.555 0.145 29.755 0.345 ;
        RECT 30.105 2.035 30.305 2.235 ;
        RECT 30.810 0.775 31.010 0.975 ;
        RECT 32.465 1.405 32.665 1.605 ;
        RECT 35.030 0.145 35.230 0.345 ;
        RECT 35.500 0.775 35.700 0.975 ;
        RECT 36.410 0.145 36.610 0.345 ;
        RECT 37.355 2.035 37.555 2.235 ;
        RECT 38.200 2.035 38.400 2.235 ;
        RECT 39.230 2.035 39.430 2.235 ;
        RECT 40.610 0.145 40.810 0.345 ;
        RECT 41.990 0.145 42.190 0.345 ;
        RECT 42.450 1.405 42.650 1.605 ;
        RECT 43.370 0.775 43.570 0.975 ;
        RECT 43.830 1.405 44.030 1.605 ;
        RECT 46.530 0.145 46.730 0.345 ;
        RECT 47.530 0.775 47.730 0.975 ;
        RECT 48.910 1.405 49.110 1.605 ;
        RECT 50.255 0.145 50.455 0.345 ;
        RECT 50.805 2.035 51.005 2.235 ;
        RECT 51.510 0.775 51.710 0.975 ;
        RECT 53.165 1.405 53.365 1.605 ;
        RECT 55.730 0.145 55.930 0.345 ;
        RECT 56.200 0.775 56.400 0.975 ;
        RECT 57.110 0.145 57.310 0.345 ;
        RECT 58.055 2.035 58.255 2.235 ;
        RECT 58.900 2.035 59.100 2.235 ;
        RECT 59.930 2.035 60.130 2.235 ;
        RECT 61.310 0.145 61.510 0.345 ;
        RECT 62.690 0.145 62.890 0.345 ;
        RECT 63.150 1.405 63.350 1.605 ;
        RECT 64.070 0.775 64.270 0.975 ;
        RECT 64.530 1.405 64.730 1.605 ;
        RECT 67.230 0.145 67.430 0.345 ;
        RECT 68.230 0.775 68.430 0.975 ;
        RECT 69.610 1.405 69.810 1.605 ;
        RECT 70.955 0.145 71.155 0.345 ;
        RECT 71.505 2.035 71.705 2.235 ;
        RECT 72.210 0.775 72.410 0.975 ;
        RECT 73.865 1.405 74.065 1.605 ;
        RECT 76.430 0.145 76.630 0.345 ;
        RECT 76.900 0.775 77.100 0.975 ;
        RECT 77.810 0.145 78.010 0.345 ;
        RECT 78.755 2.035 78.955 2.235 ;
        RECT 79.600 2.035 79.800 2.235 ;
        RECT 80.630 2.035 80.830 2.235 ;
        RECT 82.010 0.145 82.210 0.345 ;
        RECT 83.390 0.145 83.590 0.345 ;
        RECT 83.850 1.405 84.050 1.605 ;
        RECT 84.770 0.775 84.970 0.975 ;
        RECT 85.230 1.405 85.430 1.605 ;
        RECT 87.930 0.145 88.130 0.345 ;
        RECT 88.930 0.775 89.130 0.975 ;
        RECT 90.310 1.405 90.510 1.605 ;
        RECT 91.655 0.145 91.855 0.345 ;
        RECT 92.205 2.035 92.405 2.235 ;
        RECT 92.910 0.775 93.110 0.975 ;
        RECT 94.565 1.405 94.765 1.605 ;
        RECT 97.130 0.145 97.330 0.345 ;
        RECT 97.600 0.775 97.800 0.975 ;
        RECT 98.510 0.145 98.710 0.345 ;
        RECT 99.455 2.035 99.655 2.235 ;
        RECT 100.300 2.035 100.500 2.235 ;
        RECT 101.330 2.035 101.530 2.235 ;
        RECT 102.710 0.145 102.910 0.345 ;
        RECT 104.090 0.145 104.290 0.345 ;
        RECT 104.550 1.405 104.750 1.605 ;
        RECT 105.470 0.775 105.670 0.975 ;
        RECT 105.930 1.405 106.130 1.605 ;
        RECT 108.630 0.145 108.830 0.345 ;
        RECT 109.630 0.775 109.830 0.975 ;
        RECT 111.010 1.405 111.210 1.605 ;
        RECT 112.355 0.145 112.555 0.345 ;
        RECT 112.905 2.035 113.105 2.235 ;
        RECT 113.610 0.775 113.810 0.975 ;
        RECT 115.265 1.405 115.465 1.605 ;
        RECT 117.830 0.145 118.030 0.345 ;
        RECT 118.300 0.775 118.500 0.975 ;
        RECT 119.210 0.145 119.410 0.345 ;
        RECT 120.155 2.035 120.355 2.235 ;
        RECT 121.000 2.035 121.200 2.235 ;
        RECT 122.030 2.035 122.230 2.235 ;
        RECT 123.410 0.145 123.610 0.345 ;
        RECT 124.790 0.145 124.990 0.345 ;
        RECT 125.250 1.405 125.450 1.605 ;
        RECT 126.170 0.775 126.370 0.975 ;
        RECT 126.630 1.405 126.830 1.605 ;
        RECT 129.330 0.145 129.530 0.345 ;
        RECT 130.330 0.775 130.530 0.975 ;
        RECT 131.710 1.405 131.910 1.605 ;
        RECT 133.055 0.145 133.255 0.345 ;
        RECT 133.605 2.035 133.805 2.235 ;
        RECT 134.310 0.775 134.510 0.975 ;
        RECT 135.965 1.405 136.165 1.605 ;
        RECT 138.530 0.145 138.730 0.345 ;
        RECT 139.000 0.775 139.200 0.975 ;
        RECT 139.910 0.145 140.110 0.345 ;
        RECT 140.855 2.035 141.055 2.235 ;
        RECT 141.700 2.035 141.900 2.235 ;
        RECT 142.730 2.035 142.930 2.235 ;
        RECT 144.110 0.145 144.310 0.345 ;
        RECT 145.490 0.145 145.690 0.345 ;
        RECT 145.950 1.405 146.150 1.605 ;
        RECT 146.870 0.775 147.070 0.975 ;
        RECT 147.330 1.405 147.530 1.605 ;
        RECT 150.030 0.145 150.230 0.345 ;
        RECT 151.030 0.775 151.230 0.975 ;
        RECT 152.410 1.405 152.610 1.605 ;
        RECT 153.755 0.145 153.955 0.345 ;
        RECT 154.305 2.035 154.505 2.235 ;
        RECT 155.010 0.775 155.210 0.975 ;
        RECT 156.665 1.405 156.865 1.605 ;
        RECT 159.230 0.145 159.430 0.345 ;
        RECT 159.700 0.775 159.900 0.975 ;
        RECT 160.610 0.145 160.810 0.345 ;
        RECT 161.555 2.035 161.755 2.235 ;
        RECT 162.400 2.035 162.600 2.235 ;
        RECT 163.430 2.035 163.630 2.235 ;
        RECT 164.810 0.145 165.010 0.345 ;
  END
END nt_dcv__adder8f

END LIBRARY
