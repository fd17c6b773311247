VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__xor3_1
  CLASS CORE ;
  FOREIGN nt_dcv__xor3_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 7.820 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.315 0.765 3.535 1.095 ;
      LAYER met1 ;
        RECT 2.145 0.750 2.435 0.980 ;
        RECT 2.290 0.795 3.400 0.935 ;
        RECT 3.255 0.750 3.545 0.980 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.765 1.695 1.095 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.635 0.765 5.835 1.095 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.905 0.765 7.215 1.095 ;
      LAYER met1 ;
        RECT 4.895 1.770 5.185 2.000 ;
        RECT 5.040 1.815 6.990 1.955 ;
        RECT 6.845 1.770 7.135 2.000 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 0.765 4.490 1.095 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.125 0.765 6.440 1.095 ;
    END
  END C_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.865 1.445 2.155 1.615 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.785 3.145 1.955 ;
      LAYER met1 ;
        RECT 0.535 0.720 0.765 1.010 ;
        RECT 0.580 0.865 0.720 1.955 ;
        RECT 0.580 1.815 3.060 1.955 ;
        RECT 1.200 1.770 1.490 2.000 ;
        RECT 2.915 1.770 3.205 2.000 ;
    END
  END Y_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 7.820 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.820 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 7.820 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 7.820 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 7.820 0.085 ;
        RECT 0.000 2.295 7.820 2.465 ;
        RECT 0.350 1.355 0.520 2.050 ;
        RECT 0.520 1.355 1.865 1.525 ;
        RECT 0.565 0.765 0.735 1.095 ;
        RECT 0.805 1.720 0.975 2.295 ;
        RECT 0.965 0.255 1.480 0.585 ;
        RECT 1.045 0.765 1.215 1.355 ;
        RECT 1.260 1.720 1.430 2.050 ;
        RECT 1.865 0.255 2.035 1.445 ;
        RECT 2.205 0.765 2.375 1.095 ;
        RECT 2.545 0.255 2.715 1.525 ;
        RECT 2.975 0.255 3.145 1.785 ;
        RECT 2.975 1.955 3.145 2.050 ;
        RECT 3.530 0.255 3.700 0.585 ;
        RECT 4.320 0.085 4.490 0.585 ;
        RECT 4.955 0.765 5.125 1.970 ;
        RECT 5.295 0.255 5.465 1.525 ;
        RECT 6.270 0.085 6.440 0.585 ;
        RECT 6.905 1.095 7.075 1.970 ;
        RECT 7.120 0.255 7.290 0.585 ;
      LAYER met1 ;
        RECT 0.905 0.380 1.195 0.425 ;
        RECT 0.905 0.425 7.060 0.565 ;
        RECT 0.905 0.565 1.195 0.610 ;
        RECT 2.485 1.325 2.775 1.370 ;
        RECT 2.485 1.370 5.235 1.510 ;
        RECT 2.485 1.510 2.775 1.555 ;
        RECT 3.470 0.380 3.760 0.425 ;
        RECT 3.470 0.565 3.760 0.610 ;
        RECT 5.235 1.325 5.525 1.555 ;
        RECT 7.060 0.380 7.350 0.610 ;
  END
END nt_dcv__xor3_1

END LIBRARY
