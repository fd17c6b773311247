VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__and2_1
  CLASS CORE ;
  FOREIGN nt_dcv__and2_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 2.760 BY 2.380 ;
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
        RECT 1.985 1.355 2.155 1.615 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.255 0.365 2.050 ;
      LAYER met1 ;
        RECT 0.135 1.770 0.425 2.000 ;
        RECT 0.280 1.815 1.705 1.955 ;
        RECT 1.560 1.770 1.850 2.000 ;
    END
  END Y_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.760 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 2.760 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 0.000 2.295 2.760 2.465 ;
        RECT 0.115 1.355 0.145 1.525 ;
        RECT 0.365 1.355 0.445 1.525 ;
        RECT 0.660 1.355 0.830 2.050 ;
        RECT 0.830 1.355 1.985 1.525 ;
        RECT 1.090 1.720 1.260 2.295 ;
        RECT 1.285 0.085 1.455 0.585 ;
        RECT 1.620 1.720 1.790 2.050 ;
        RECT 1.865 0.255 2.035 1.355 ;
        RECT 2.155 1.355 2.335 1.525 ;
        RECT 2.295 0.085 2.465 0.585 ;
  END
END nt_dcv__and2_1

END LIBRARY
