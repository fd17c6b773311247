VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__buf_1
  CLASS CORE ;
  FOREIGN nt_dcv__buf_1 0 0 ;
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.425 0.255 1.595 2.050 ;
        RECT 1.425 1.105 1.695 1.275 ;
    END
  END X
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
        RECT 0.265 0.255 0.435 1.265 ;
        RECT 0.265 1.265 0.435 2.050 ;
        RECT 0.435 1.265 1.085 1.435 ;
        RECT 0.845 0.085 1.015 0.585 ;
        RECT 0.845 1.720 1.015 2.295 ;
        RECT 1.085 0.765 1.255 1.435 ;
  END
END nt_dcv__buf_1

END LIBRARY
