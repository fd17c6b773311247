VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__ao21_2
  CLASS CORE ;
  FOREIGN nt_dcv__ao21_2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 6.440 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 1.000 1.095 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.175 1.095 ;
    END
  END A1_N
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.325 1.095 ;
    END
  END A2
  PIN A2_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 0.765 3.630 1.095 ;
    END
  END A2_N
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.765 1.695 1.095 ;
    END
  END B1
  PIN B1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.765 2.655 1.095 ;
    END
  END B1_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.205 0.765 5.795 0.935 ;
        RECT 5.625 0.255 5.795 2.050 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.765 0.255 4.935 2.050 ;
        RECT 4.765 1.105 5.375 1.275 ;
    END
  END Y_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 6.440 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 6.440 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.440 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 0.000 2.295 6.440 2.465 ;
        RECT 0.195 0.085 0.365 0.585 ;
        RECT 1.005 1.355 1.170 1.525 ;
        RECT 1.170 0.255 1.340 2.050 ;
        RECT 1.550 1.355 1.720 2.050 ;
        RECT 1.720 1.355 3.325 1.525 ;
        RECT 1.765 0.085 1.935 0.585 ;
        RECT 2.080 1.720 2.250 2.295 ;
        RECT 2.610 1.720 2.780 2.050 ;
        RECT 2.825 0.255 3.075 1.355 ;
        RECT 3.675 0.085 3.845 0.585 ;
        RECT 4.335 0.085 4.505 0.585 ;
        RECT 4.335 0.765 4.505 1.095 ;
        RECT 4.335 1.720 4.505 2.295 ;
        RECT 5.195 0.085 5.365 0.585 ;
        RECT 5.195 1.720 5.365 2.295 ;
        RECT 6.055 0.085 6.225 0.585 ;
        RECT 6.055 0.765 6.225 1.525 ;
        RECT 6.055 1.720 6.225 2.295 ;
      LAYER met1 ;
        RECT 1.110 1.770 1.400 1.815 ;
        RECT 1.110 1.815 6.070 1.955 ;
        RECT 1.110 1.955 1.400 2.000 ;
        RECT 2.550 1.770 2.840 1.815 ;
        RECT 2.550 1.955 2.840 2.000 ;
        RECT 2.765 0.750 3.055 0.795 ;
        RECT 2.765 0.795 4.275 0.935 ;
        RECT 2.765 0.935 3.055 0.980 ;
        RECT 4.275 0.750 4.565 0.980 ;
        RECT 5.995 1.325 6.285 1.555 ;
        RECT 6.070 1.555 6.210 1.955 ;
  END
END nt_dcv__ao21_2

END LIBRARY
