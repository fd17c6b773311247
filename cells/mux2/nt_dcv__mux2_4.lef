VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__mux2_4
  CLASS CORE ;
  FOREIGN nt_dcv__mux2_4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.200 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.765 1.255 1.095 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.795 0.765 3.995 1.095 ;
    END
  END S_N
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.785 0.765 3.075 1.095 ;
    END
  END D0
  PIN D0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 0.765 4.455 1.095 ;
    END
  END D0_N
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.155 1.095 ;
    END
  END D1
  PIN D1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 0.775 1.095 ;
    END
  END D1_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.265 0.255 8.435 2.050 ;
        RECT 8.265 1.105 8.595 1.275 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.665 1.105 5.855 1.275 ;
        RECT 5.685 0.255 5.855 2.050 ;
    END
  END Y_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 9.200 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.200 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 9.200 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.200 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 9.200 0.085 ;
        RECT 0.000 2.295 9.200 2.465 ;
        RECT 0.145 0.255 0.365 2.050 ;
        RECT 0.880 1.720 1.050 2.295 ;
        RECT 1.265 1.355 2.445 1.525 ;
        RECT 1.300 0.085 1.470 0.585 ;
        RECT 2.445 0.255 2.615 2.050 ;
        RECT 3.130 1.720 3.300 2.295 ;
        RECT 3.515 1.355 4.625 1.525 ;
        RECT 3.580 0.085 3.750 0.585 ;
        RECT 4.625 0.255 4.795 2.050 ;
        RECT 5.255 0.085 5.425 0.585 ;
        RECT 5.255 1.720 5.425 2.295 ;
        RECT 5.855 1.265 6.545 1.435 ;
        RECT 6.115 0.085 6.285 0.585 ;
        RECT 6.115 0.765 6.285 1.095 ;
        RECT 6.115 1.720 6.285 2.295 ;
        RECT 6.545 0.255 6.715 2.050 ;
        RECT 6.975 0.085 7.145 0.585 ;
        RECT 6.975 1.720 7.145 2.295 ;
        RECT 7.405 0.255 7.575 2.050 ;
        RECT 7.835 0.085 8.005 0.585 ;
        RECT 7.835 0.765 8.005 1.525 ;
        RECT 7.835 1.720 8.005 2.295 ;
        RECT 8.695 0.085 8.865 0.585 ;
        RECT 8.695 1.720 8.865 2.295 ;
      LAYER met1 ;
        RECT 0.135 1.770 0.425 1.815 ;
        RECT 0.135 1.815 4.565 1.955 ;
        RECT 0.135 1.955 0.425 2.000 ;
        RECT 2.385 1.325 2.675 1.370 ;
        RECT 2.385 1.370 7.775 1.510 ;
        RECT 2.385 1.510 2.675 1.555 ;
        RECT 4.565 0.750 4.855 0.795 ;
        RECT 4.565 0.795 6.055 0.935 ;
        RECT 4.565 0.935 4.855 0.980 ;
        RECT 4.565 1.770 4.855 2.000 ;
        RECT 6.055 0.750 6.345 0.980 ;
        RECT 7.345 0.380 7.635 0.425 ;
        RECT 7.345 0.425 8.205 0.565 ;
        RECT 7.345 0.565 7.635 0.610 ;
        RECT 7.775 1.325 8.065 1.555 ;
        RECT 8.205 0.380 8.495 0.610 ;
  END
END nt_dcv__mux2_4

END LIBRARY
