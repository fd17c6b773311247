VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__xor3_1
  CLASS CORE ;
  FOREIGN nt_dcv__xor3_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 10.120 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.615 0.765 5.835 1.095 ;
      LAYER met1 ;
        RECT 4.445 0.750 4.735 0.980 ;
        RECT 4.590 0.795 5.700 0.935 ;
        RECT 5.555 0.750 5.845 0.980 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.825 0.765 3.995 1.095 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.935 0.765 8.135 1.095 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.205 0.765 9.515 1.095 ;
      LAYER met1 ;
        RECT 7.195 1.770 7.485 2.000 ;
        RECT 7.340 1.815 9.290 1.955 ;
        RECT 9.145 1.770 9.435 2.000 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.585 0.765 6.790 1.095 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.425 0.765 8.740 1.095 ;
    END
  END C_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.255 1.695 2.050 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.255 0.315 2.050 ;
    END
  END Y_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 10.120 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.120 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 10.120 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.120 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 10.120 0.085 ;
        RECT 0.000 2.295 10.120 2.465 ;
        RECT 0.315 0.255 0.440 0.585 ;
        RECT 0.315 1.720 0.440 2.050 ;
        RECT 0.485 0.765 0.655 1.525 ;
        RECT 0.835 0.085 1.005 0.585 ;
        RECT 0.835 1.720 1.005 2.295 ;
        RECT 1.185 0.765 1.355 1.095 ;
        RECT 1.400 0.255 1.525 0.585 ;
        RECT 1.400 1.720 1.525 2.050 ;
        RECT 2.100 1.355 4.165 1.525 ;
        RECT 2.100 1.525 2.270 2.050 ;
        RECT 2.495 0.765 2.665 1.095 ;
        RECT 2.890 1.720 3.060 2.295 ;
        RECT 2.895 0.255 3.780 0.585 ;
        RECT 3.285 0.765 3.455 1.355 ;
        RECT 3.680 1.720 3.850 2.050 ;
        RECT 4.165 0.255 4.335 1.615 ;
        RECT 4.505 0.765 4.675 1.095 ;
        RECT 4.845 0.255 5.015 1.525 ;
        RECT 5.275 0.255 5.445 2.050 ;
        RECT 5.830 0.255 6.000 0.585 ;
        RECT 6.620 0.085 6.790 0.585 ;
        RECT 7.255 0.765 7.425 1.970 ;
        RECT 7.595 0.255 7.765 1.525 ;
        RECT 8.570 0.085 8.740 0.585 ;
        RECT 9.205 1.095 9.375 1.970 ;
        RECT 9.420 0.255 9.590 0.585 ;
      LAYER met1 ;
        RECT 0.425 1.325 0.715 1.370 ;
        RECT 0.425 1.370 2.040 1.510 ;
        RECT 0.425 1.510 0.715 1.555 ;
        RECT 1.125 0.750 1.415 0.795 ;
        RECT 1.125 0.795 2.465 0.935 ;
        RECT 1.125 0.935 1.415 0.980 ;
        RECT 2.040 1.325 2.330 1.555 ;
        RECT 2.465 0.720 2.695 1.010 ;
        RECT 2.510 1.010 2.650 1.815 ;
        RECT 2.510 1.815 5.215 1.955 ;
        RECT 2.835 0.380 3.125 0.425 ;
        RECT 2.835 0.425 9.360 0.565 ;
        RECT 2.835 0.565 3.125 0.610 ;
        RECT 3.620 1.770 3.910 1.815 ;
        RECT 3.620 1.955 3.910 2.000 ;
        RECT 4.785 1.325 5.075 1.370 ;
        RECT 4.785 1.370 7.535 1.510 ;
        RECT 4.785 1.510 5.075 1.555 ;
        RECT 5.215 1.770 5.505 2.000 ;
        RECT 5.770 0.380 6.060 0.425 ;
        RECT 5.770 0.565 6.060 0.610 ;
        RECT 7.535 1.325 7.825 1.555 ;
        RECT 9.360 0.380 9.650 0.610 ;
  END
END nt_dcv__xor3_1

END LIBRARY
