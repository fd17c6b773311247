VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__and2_4
  CLASS CORE ;
  FOREIGN nt_dcv__and2_4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 6.900 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.565 0.765 0.775 1.095 ;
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
        RECT 1.045 0.765 1.235 1.095 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.205 0.765 2.615 1.095 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.965 0.255 6.135 2.050 ;
        RECT 5.965 1.105 6.295 1.275 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.105 3.555 1.275 ;
        RECT 3.385 0.255 3.555 2.050 ;
    END
  END Y_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 6.900 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 6.900 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.900 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 6.900 0.085 ;
        RECT 0.000 2.295 6.900 2.465 ;
        RECT 0.115 1.355 0.445 1.525 ;
        RECT 0.145 0.255 0.365 1.355 ;
        RECT 0.145 1.525 0.365 2.050 ;
        RECT 0.660 1.355 0.830 2.050 ;
        RECT 0.830 1.355 2.335 1.525 ;
        RECT 1.090 1.720 1.260 2.295 ;
        RECT 1.285 0.085 1.455 0.585 ;
        RECT 1.620 1.720 1.790 2.050 ;
        RECT 1.865 0.255 2.035 1.355 ;
        RECT 2.295 0.085 2.465 0.585 ;
        RECT 2.955 0.085 3.125 0.585 ;
        RECT 2.955 1.720 3.125 2.295 ;
        RECT 3.555 1.265 4.245 1.435 ;
        RECT 3.815 0.085 3.985 0.585 ;
        RECT 3.815 0.765 3.985 1.095 ;
        RECT 3.815 1.720 3.985 2.295 ;
        RECT 4.245 0.255 4.415 2.050 ;
        RECT 4.675 0.085 4.845 0.585 ;
        RECT 4.675 1.720 4.845 2.295 ;
        RECT 5.105 0.255 5.275 2.050 ;
        RECT 5.535 0.085 5.705 0.585 ;
        RECT 5.535 0.765 5.705 1.525 ;
        RECT 5.535 1.720 5.705 2.295 ;
        RECT 6.395 0.085 6.565 0.585 ;
        RECT 6.395 1.720 6.565 2.295 ;
      LAYER met1 ;
        RECT 0.135 1.770 0.425 1.815 ;
        RECT 0.135 1.815 5.550 1.955 ;
        RECT 0.135 1.955 0.425 2.000 ;
        RECT 1.560 1.770 1.850 1.815 ;
        RECT 1.560 1.955 1.850 2.000 ;
        RECT 1.805 0.750 2.095 0.795 ;
        RECT 1.805 0.795 3.755 0.935 ;
        RECT 1.805 0.935 2.095 0.980 ;
        RECT 3.755 0.750 4.045 0.980 ;
        RECT 5.045 0.380 5.335 0.425 ;
        RECT 5.045 0.425 5.905 0.565 ;
        RECT 5.045 0.565 5.335 0.610 ;
        RECT 5.475 1.325 5.765 1.555 ;
        RECT 5.550 1.555 5.690 1.955 ;
        RECT 5.905 0.380 6.195 0.610 ;
  END
END nt_dcv__and2_4

END LIBRARY
