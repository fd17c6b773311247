VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__maj3_1
  CLASS CORE ;
  FOREIGN nt_dcv__maj3_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 8.280 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.785 0.765 3.075 1.275 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.265 0.765 3.535 1.275 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.580 1.095 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.170 0.765 5.835 1.095 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.140 0.765 2.615 1.275 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.745 0.765 3.995 1.275 ;
    END
  END C_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.965 0.255 8.135 2.050 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.585 0.255 6.755 2.050 ;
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
        RECT 0.105 1.355 0.435 1.525 ;
        RECT 0.185 1.525 0.355 1.970 ;
        RECT 0.195 0.085 0.365 0.585 ;
        RECT 0.625 0.255 0.795 0.585 ;
        RECT 0.650 1.720 0.820 2.295 ;
        RECT 1.440 1.720 1.970 2.050 ;
        RECT 1.800 0.255 1.970 1.720 ;
        RECT 2.355 0.255 2.525 0.585 ;
        RECT 3.000 0.085 3.170 0.585 ;
        RECT 3.480 0.255 3.650 0.585 ;
        RECT 4.165 0.255 4.335 1.720 ;
        RECT 4.165 1.720 5.000 2.050 ;
        RECT 4.955 0.255 5.125 0.585 ;
        RECT 5.385 0.085 5.555 0.585 ;
        RECT 5.620 1.720 5.790 2.295 ;
        RECT 6.005 1.355 6.335 1.525 ;
        RECT 6.755 0.255 6.880 0.585 ;
        RECT 6.755 1.720 6.880 2.050 ;
        RECT 6.925 0.765 7.095 1.095 ;
        RECT 7.275 0.085 7.445 0.585 ;
        RECT 7.275 1.720 7.445 2.295 ;
        RECT 7.625 0.765 7.795 1.525 ;
        RECT 7.840 0.255 7.965 0.585 ;
        RECT 7.840 1.720 7.965 2.050 ;
      LAYER met1 ;
        RECT 0.125 1.770 0.415 1.815 ;
        RECT 0.125 1.815 4.105 1.955 ;
        RECT 0.125 1.955 0.415 2.000 ;
        RECT 0.565 0.380 0.855 0.425 ;
        RECT 0.565 0.425 2.295 0.565 ;
        RECT 0.565 0.565 0.855 0.610 ;
        RECT 1.740 1.325 2.030 1.490 ;
        RECT 1.740 1.490 7.565 1.555 ;
        RECT 1.885 1.555 7.565 1.630 ;
        RECT 2.295 0.380 2.585 0.610 ;
        RECT 3.420 0.380 3.710 0.425 ;
        RECT 3.420 0.425 4.895 0.565 ;
        RECT 3.420 0.565 3.710 0.610 ;
        RECT 4.105 0.750 4.395 0.795 ;
        RECT 4.105 0.795 6.865 0.935 ;
        RECT 4.105 0.935 4.395 0.980 ;
        RECT 4.105 1.770 4.395 2.000 ;
        RECT 4.895 0.380 5.185 0.610 ;
        RECT 6.025 1.325 6.315 1.490 ;
        RECT 6.865 0.750 7.155 0.980 ;
        RECT 7.565 1.325 7.710 1.630 ;
        RECT 7.710 1.325 7.855 1.555 ;
  END
END nt_dcv__maj3_1

END LIBRARY
