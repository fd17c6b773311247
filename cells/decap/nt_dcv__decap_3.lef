VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__decap_3
  CLASS CORE SPACER ;
  FOREIGN nt_dcv__decap_3 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 1.380 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 1.380 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.000 2.295 1.380 2.465 ;
        RECT 0.195 0.085 0.365 0.585 ;
        RECT 0.195 0.765 0.640 1.095 ;
        RECT 0.195 1.095 0.365 2.295 ;
        RECT 1.015 0.085 1.185 0.995 ;
        RECT 1.015 0.995 1.225 1.325 ;
        RECT 1.015 1.720 1.185 2.295 ;
  END
END nt_dcv__decap_3

END LIBRARY
