VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__inv_2
  CLASS CORE ;
  FOREIGN nt_dcv__inv_2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 0.775 1.095 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.945 0.255 1.115 2.050 ;
        RECT 0.945 1.105 1.235 1.275 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.840 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 1.840 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 0.085 ;
        RECT 0.000 2.295 1.840 2.465 ;
        RECT 0.390 0.085 0.560 0.585 ;
        RECT 0.390 1.720 0.560 2.295 ;
        RECT 1.375 0.085 1.545 0.585 ;
        RECT 1.375 1.720 1.545 2.295 ;
  END
END nt_dcv__inv_2

END LIBRARY
