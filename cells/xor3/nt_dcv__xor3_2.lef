VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__xor3_2
  CLASS CORE ;
  FOREIGN nt_dcv__xor3_2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 10.580 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.075 0.765 6.295 1.095 ;
      LAYER met1 ;
        RECT 4.905 0.750 5.195 0.980 ;
        RECT 5.050 0.795 6.160 0.935 ;
        RECT 6.015 0.750 6.305 0.980 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 0.765 4.455 1.095 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.395 0.765 8.595 1.095 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.665 0.765 9.975 1.095 ;
      LAYER met1 ;
        RECT 7.655 1.770 7.945 2.000 ;
        RECT 7.800 1.815 9.750 1.955 ;
        RECT 9.605 1.770 9.895 2.000 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.045 0.765 7.250 1.095 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.885 0.765 9.200 1.095 ;
    END
  END C_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.675 1.275 ;
        RECT 1.505 0.255 1.675 2.050 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.645 0.255 0.815 2.050 ;
        RECT 0.645 0.765 1.235 0.935 ;
    END
  END Y_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 10.580 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.580 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 10.580 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.580 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 10.580 0.085 ;
        RECT 0.000 2.295 10.580 2.465 ;
        RECT 0.215 0.085 0.385 0.585 ;
        RECT 0.215 0.765 0.385 1.525 ;
        RECT 0.215 1.720 0.385 2.295 ;
        RECT 1.075 0.085 1.245 0.585 ;
        RECT 1.075 1.720 1.245 2.295 ;
        RECT 1.935 0.085 2.105 0.585 ;
        RECT 1.935 0.765 2.105 1.095 ;
        RECT 1.935 1.720 2.105 2.295 ;
        RECT 2.560 1.355 4.625 1.525 ;
        RECT 2.560 1.525 2.730 2.050 ;
        RECT 2.955 0.765 3.125 1.095 ;
        RECT 3.350 1.720 3.520 2.295 ;
        RECT 3.355 0.255 4.240 0.585 ;
        RECT 3.745 0.765 3.915 1.355 ;
        RECT 4.140 1.720 4.310 2.050 ;
        RECT 4.625 0.255 4.795 1.615 ;
        RECT 4.965 0.765 5.135 1.095 ;
        RECT 5.305 0.255 5.475 1.525 ;
        RECT 5.735 0.255 5.905 2.050 ;
        RECT 6.290 0.255 6.460 0.585 ;
        RECT 7.080 0.085 7.250 0.585 ;
        RECT 7.715 0.765 7.885 1.970 ;
        RECT 8.055 0.255 8.225 1.525 ;
        RECT 9.030 0.085 9.200 0.585 ;
        RECT 9.665 1.095 9.835 1.970 ;
        RECT 9.880 0.255 10.050 0.585 ;
      LAYER met1 ;
        RECT 0.155 1.325 0.445 1.370 ;
        RECT 0.155 1.370 2.500 1.510 ;
        RECT 0.155 1.510 0.445 1.555 ;
        RECT 1.875 0.750 2.165 0.795 ;
        RECT 1.875 0.795 2.925 0.935 ;
        RECT 1.875 0.935 2.165 0.980 ;
        RECT 2.500 1.325 2.790 1.555 ;
        RECT 2.925 0.720 3.155 1.010 ;
        RECT 2.970 1.010 3.110 1.815 ;
        RECT 2.970 1.815 5.675 1.955 ;
        RECT 3.295 0.380 3.585 0.425 ;
        RECT 3.295 0.425 9.820 0.565 ;
        RECT 3.295 0.565 3.585 0.610 ;
        RECT 4.080 1.770 4.370 1.815 ;
        RECT 4.080 1.955 4.370 2.000 ;
        RECT 5.245 1.325 5.535 1.370 ;
        RECT 5.245 1.370 7.995 1.510 ;
        RECT 5.245 1.510 5.535 1.555 ;
        RECT 5.675 1.770 5.965 2.000 ;
        RECT 6.230 0.380 6.520 0.425 ;
        RECT 6.230 0.565 6.520 0.610 ;
        RECT 7.995 1.325 8.285 1.555 ;
        RECT 9.820 0.380 10.110 0.610 ;
  END
END nt_dcv__xor3_2

END LIBRARY
