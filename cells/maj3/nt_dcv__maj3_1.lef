VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__maj3_1
  CLASS CORE ;
  FOREIGN nt_dcv__maj3_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.520 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.325 0.765 2.615 1.275 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.805 0.765 3.075 1.275 ;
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
        RECT 4.710 0.765 5.375 1.095 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.780 0.765 2.155 1.275 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.285 0.765 3.535 1.275 ;
    END
  END C_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.705 1.105 3.995 1.275 ;
      LAYER met1 ;
        RECT 0.125 1.770 0.415 2.000 ;
        RECT 0.270 1.815 3.790 1.955 ;
        RECT 3.645 1.770 3.935 2.000 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.610 1.275 ;
      LAYER met1 ;
        RECT 1.380 1.325 1.670 1.555 ;
        RECT 1.525 1.490 5.250 1.630 ;
        RECT 5.105 1.325 5.395 1.555 ;
    END
  END Y_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 5.520 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 5.520 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.520 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.520 0.085 ;
        RECT 0.000 2.295 5.520 2.465 ;
        RECT 0.105 1.355 0.435 1.525 ;
        RECT 0.185 1.525 0.355 1.970 ;
        RECT 0.195 0.085 0.365 0.585 ;
        RECT 0.625 0.255 0.795 0.585 ;
        RECT 0.650 1.720 0.820 2.295 ;
        RECT 1.080 1.720 1.440 2.050 ;
        RECT 1.440 0.255 1.610 1.105 ;
        RECT 1.440 1.275 1.610 2.050 ;
        RECT 1.995 0.255 2.165 0.585 ;
        RECT 2.540 0.085 2.710 0.585 ;
        RECT 3.020 0.255 3.190 0.585 ;
        RECT 3.705 0.255 3.875 1.105 ;
        RECT 3.705 1.275 3.875 2.050 ;
        RECT 3.875 1.720 4.440 2.050 ;
        RECT 4.495 0.255 4.665 0.585 ;
        RECT 4.700 1.720 4.870 2.295 ;
        RECT 4.925 0.085 5.095 0.585 ;
        RECT 5.085 1.355 5.415 1.525 ;
      LAYER met1 ;
        RECT 0.565 0.380 0.855 0.425 ;
        RECT 0.565 0.425 1.935 0.565 ;
        RECT 0.565 0.565 0.855 0.610 ;
        RECT 1.935 0.380 2.225 0.610 ;
        RECT 2.960 0.380 3.250 0.425 ;
        RECT 2.960 0.425 4.435 0.565 ;
        RECT 2.960 0.565 3.250 0.610 ;
        RECT 4.435 0.380 4.725 0.610 ;
  END
END nt_dcv__maj3_1

END LIBRARY
