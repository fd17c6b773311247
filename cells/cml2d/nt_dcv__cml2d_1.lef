VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__cml2d_1
  CLASS CORE ;
  FOREIGN nt_dcv__cml2d_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.060 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.765 2.615 1.435 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.765 1.235 1.435 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.345 0.255 3.515 2.050 ;
        RECT 3.345 1.105 3.535 1.275 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.375 0.255 4.545 2.050 ;
        RECT 4.375 1.105 4.915 1.275 ;
    END
  END Y_N
  PIN BIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.750 5.060 0.980 ;
    END
  END BIAS
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 5.060 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 5.060 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 5.060 0.085 ;
        RECT 0.000 2.295 5.060 2.465 ;
        RECT 0.275 1.355 0.725 1.525 ;
        RECT 0.725 0.255 0.895 2.050 ;
        RECT 1.155 1.720 1.325 2.295 ;
        RECT 1.295 0.255 1.465 0.585 ;
        RECT 1.755 0.085 1.925 0.585 ;
        RECT 1.755 0.765 1.925 1.095 ;
        RECT 2.215 0.255 2.385 0.585 ;
        RECT 2.355 1.720 2.525 2.295 ;
        RECT 2.785 0.255 2.955 2.050 ;
        RECT 2.955 0.765 3.125 1.095 ;
        RECT 3.515 1.275 4.035 1.435 ;
        RECT 3.535 1.265 4.035 1.275 ;
        RECT 3.805 0.085 3.975 0.585 ;
        RECT 3.805 1.720 3.975 2.295 ;
        RECT 4.035 0.765 4.205 1.435 ;
      LAYER met1 ;
        RECT 1.235 0.380 1.525 0.425 ;
        RECT 1.235 0.425 2.155 0.565 ;
        RECT 1.235 0.565 1.525 0.610 ;
        RECT 2.155 0.380 2.445 0.610 ;
  END
END nt_dcv__cml2d_1

END LIBRARY
