VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__inv_4
  CLASS CORE ;
  FOREIGN nt_dcv__inv_4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 2.300 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.765 1.235 1.095 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.805 1.615 ;
        RECT 0.635 0.255 0.805 2.050 ;
        RECT 0.635 1.265 1.665 1.435 ;
        RECT 1.495 0.255 1.665 2.050 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 2.300 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 2.300 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.000 2.295 2.300 2.465 ;
        RECT 0.205 0.085 0.375 0.585 ;
        RECT 0.205 1.720 0.375 2.295 ;
        RECT 1.065 0.085 1.235 0.585 ;
        RECT 1.065 1.720 1.235 2.295 ;
        RECT 1.925 0.085 2.095 0.585 ;
        RECT 1.925 1.720 2.095 2.295 ;
  END
END nt_dcv__inv_4

END LIBRARY
