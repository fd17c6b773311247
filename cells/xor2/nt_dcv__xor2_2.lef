VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__xor2_2
  CLASS CORE ;
  FOREIGN nt_dcv__xor2_2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 7.360 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.765 1.255 1.095 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.795 0.765 3.995 1.095 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 0.775 1.095 ;
      LAYER met1 ;
        RECT 0.545 0.380 0.835 0.610 ;
        RECT 0.690 0.425 2.870 0.565 ;
        RECT 2.725 0.380 3.015 0.610 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.155 1.095 ;
      LAYER met1 ;
        RECT 1.925 0.750 2.215 0.980 ;
        RECT 2.070 0.795 3.295 0.935 ;
        RECT 3.155 0.425 3.295 0.935 ;
        RECT 3.155 0.425 4.360 0.565 ;
        RECT 4.215 0.380 4.505 0.610 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.125 0.765 6.715 0.935 ;
        RECT 6.545 0.255 6.715 2.050 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.685 0.255 5.855 2.050 ;
        RECT 5.685 1.105 6.295 1.275 ;
    END
  END Y_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 7.360 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.360 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 7.360 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 7.360 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 7.360 0.085 ;
        RECT 0.000 2.295 7.360 2.465 ;
        RECT 0.145 0.255 0.365 2.050 ;
        RECT 0.605 0.410 0.775 0.765 ;
        RECT 0.880 1.720 1.050 2.295 ;
        RECT 1.265 1.355 2.445 1.525 ;
        RECT 1.300 0.085 1.470 0.585 ;
        RECT 2.445 0.255 2.615 2.050 ;
        RECT 2.785 0.410 2.955 1.095 ;
        RECT 3.130 1.720 3.300 2.295 ;
        RECT 3.515 1.355 4.615 1.525 ;
        RECT 3.580 0.085 3.750 0.585 ;
        RECT 4.275 0.410 4.445 1.095 ;
        RECT 4.615 0.255 4.785 2.050 ;
        RECT 5.255 0.085 5.425 0.585 ;
        RECT 5.255 0.765 5.425 1.095 ;
        RECT 5.255 1.720 5.425 2.295 ;
        RECT 6.115 0.085 6.285 0.585 ;
        RECT 6.115 1.720 6.285 2.295 ;
        RECT 6.975 0.085 7.145 0.585 ;
        RECT 6.975 0.765 7.145 1.525 ;
        RECT 6.975 1.720 7.145 2.295 ;
      LAYER met1 ;
        RECT 0.135 1.770 0.425 1.815 ;
        RECT 0.135 1.815 4.555 1.955 ;
        RECT 0.135 1.955 0.425 2.000 ;
        RECT 2.385 1.325 2.675 1.370 ;
        RECT 2.385 1.370 6.915 1.510 ;
        RECT 2.385 1.510 2.675 1.555 ;
        RECT 4.555 0.750 4.845 0.795 ;
        RECT 4.555 0.795 5.195 0.935 ;
        RECT 4.555 0.935 4.845 0.980 ;
        RECT 4.555 1.770 4.845 2.000 ;
        RECT 5.195 0.750 5.485 0.980 ;
        RECT 6.915 1.325 7.205 1.555 ;
  END
END nt_dcv__xor2_2

END LIBRARY
