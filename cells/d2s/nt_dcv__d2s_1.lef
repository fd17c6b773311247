VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__d2s_1
  CLASS CORE ;
  FOREIGN nt_dcv__d2s_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.220 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.765 2.615 1.095 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.765 1.260 1.095 ;
    END
  END A_N
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.365 1.275 ;
        RECT 0.195 0.255 0.365 2.050 ;
    END
  END X
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 3.220 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 3.220 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 3.220 0.085 ;
        RECT 0.000 2.295 3.220 2.465 ;
        RECT 0.535 0.765 0.705 2.050 ;
        RECT 0.875 0.085 1.045 0.585 ;
        RECT 0.875 1.720 1.045 2.295 ;
        RECT 1.430 0.255 1.600 2.050 ;
        RECT 1.600 0.765 1.740 1.095 ;
        RECT 2.230 0.085 2.400 0.585 ;
        RECT 2.230 1.720 2.400 2.295 ;
        RECT 2.785 0.255 2.955 2.050 ;
      LAYER met1 ;
        RECT 0.475 1.770 0.765 1.815 ;
        RECT 0.475 1.815 2.725 1.955 ;
        RECT 0.475 1.955 0.765 2.000 ;
        RECT 2.725 1.770 3.015 2.000 ;
  END
END nt_dcv__d2s_1

END LIBRARY
