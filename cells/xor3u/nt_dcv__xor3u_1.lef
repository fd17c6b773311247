VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__xor3u_1
  CLASS CORE ;
  FOREIGN nt_dcv__xor3u_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 8.280 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.775 0.765 3.995 1.095 ;
      LAYER met1 ;
        RECT 2.605 0.750 2.895 0.980 ;
        RECT 2.750 0.795 3.860 0.935 ;
        RECT 3.715 0.750 4.005 0.980 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.155 1.095 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.095 0.765 6.295 1.095 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.365 0.765 7.675 1.095 ;
      LAYER met1 ;
        RECT 5.355 1.770 5.645 2.000 ;
        RECT 5.500 1.815 7.450 1.955 ;
        RECT 7.305 1.770 7.595 2.000 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 0.765 4.950 1.095 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.585 0.765 6.900 1.095 ;
    END
  END C_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.325 1.445 2.615 1.615 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.785 3.605 1.955 ;
      LAYER met1 ;
        RECT 0.625 0.720 0.855 1.010 ;
        RECT 0.670 0.865 0.810 1.955 ;
        RECT 0.670 1.815 3.520 1.955 ;
        RECT 1.780 1.770 2.070 2.000 ;
        RECT 3.375 1.770 3.665 2.000 ;
    END
  END Y_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 8.280 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 8.280 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.280 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 8.280 0.085 ;
        RECT 0.000 2.295 8.280 2.465 ;
        RECT 0.260 1.355 0.430 2.050 ;
        RECT 0.430 1.355 2.325 1.525 ;
        RECT 0.655 0.765 0.825 1.095 ;
        RECT 1.050 1.720 1.220 2.295 ;
        RECT 1.055 0.255 1.940 0.585 ;
        RECT 1.445 0.765 1.615 1.355 ;
        RECT 1.840 1.720 2.010 2.050 ;
        RECT 2.325 0.255 2.495 1.445 ;
        RECT 2.665 0.765 2.835 1.095 ;
        RECT 3.005 0.255 3.175 1.525 ;
        RECT 3.435 0.255 3.605 1.785 ;
        RECT 3.435 1.955 3.605 2.050 ;
        RECT 3.990 0.255 4.160 0.585 ;
        RECT 4.780 0.085 4.950 0.585 ;
        RECT 5.415 0.765 5.585 1.970 ;
        RECT 5.755 0.255 5.925 1.525 ;
        RECT 6.730 0.085 6.900 0.585 ;
        RECT 7.365 1.095 7.535 1.970 ;
        RECT 7.580 0.255 7.750 0.585 ;
      LAYER met1 ;
        RECT 0.995 0.380 1.285 0.425 ;
        RECT 0.995 0.425 7.520 0.565 ;
        RECT 0.995 0.565 1.285 0.610 ;
        RECT 2.945 1.325 3.235 1.370 ;
        RECT 2.945 1.370 5.695 1.510 ;
        RECT 2.945 1.510 3.235 1.555 ;
        RECT 3.930 0.380 4.220 0.425 ;
        RECT 3.930 0.565 4.220 0.610 ;
        RECT 5.695 1.325 5.985 1.555 ;
        RECT 7.520 0.380 7.810 0.610 ;
  END
END nt_dcv__xor3u_1

END LIBRARY
