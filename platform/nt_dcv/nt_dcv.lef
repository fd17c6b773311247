VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE nt_dcv_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.380 ;
END nt_dcv_site
MACRO nt_dcv__tapvpwrvgnd_1
  CLASS CORE WELLTAP ;
  FOREIGN nt_dcv__tapvpwrvgnd_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.460 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 0.460 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 0.460 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
        RECT 0.000 2.295 0.460 2.465 ;
        RECT 0.145 0.085 0.315 0.875 ;
        RECT 0.145 1.420 0.315 2.295 ;
  END
END nt_dcv__tapvpwrvgnd_1

MACRO nt_dcv__fill_1
  CLASS CORE SPACER ;
  FOREIGN nt_dcv__fill_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.460 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 0.460 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 0.460 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.460 0.085 ;
        RECT 0.000 2.295 0.460 2.465 ;
  END
END nt_dcv__fill_1

MACRO nt_dcv__fill_2
  CLASS CORE SPACER ;
  FOREIGN nt_dcv__fill_2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.920 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 0.920 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 0.920 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
        RECT 0.000 2.295 0.920 2.465 ;
  END
END nt_dcv__fill_2

MACRO nt_dcv__fill_4
  CLASS CORE SPACER ;
  FOREIGN nt_dcv__fill_4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.840 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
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
  END
END nt_dcv__fill_4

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

MACRO nt_dcv__decap_6
  CLASS CORE SPACER ;
  FOREIGN nt_dcv__decap_6 0 0 ;
  ORIGIN 0 0 ;
  SIZE 2.760 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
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
        RECT 0.195 0.085 0.365 0.585 ;
        RECT 0.195 0.765 0.640 1.095 ;
        RECT 0.195 1.095 0.365 2.295 ;
        RECT 2.395 0.085 2.565 0.995 ;
        RECT 2.395 0.995 2.605 1.325 ;
        RECT 2.395 1.720 2.565 2.295 ;
  END
END nt_dcv__decap_6

MACRO nt_dcv__tiehi_1
  CLASS CORE ;
  FOREIGN nt_dcv__tiehi_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.235 2.050 ;
    END
  END HI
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
        RECT 0.375 0.255 0.545 0.765 ;
        RECT 0.375 0.765 0.775 1.095 ;
        RECT 0.375 1.720 0.545 2.295 ;
        RECT 0.835 0.085 1.005 0.585 ;
        RECT 0.835 1.720 1.065 2.050 ;
  END
END nt_dcv__tiehi_1

MACRO nt_dcv__tielo_1
  CLASS CORE ;
  FOREIGN nt_dcv__tielo_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.380 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.255 1.235 1.275 ;
    END
  END LO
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
        RECT 0.375 0.085 0.545 0.585 ;
        RECT 0.375 0.765 0.775 1.095 ;
        RECT 0.375 1.095 0.545 2.050 ;
        RECT 0.835 0.255 1.065 0.585 ;
        RECT 0.835 1.720 1.005 2.295 ;
  END
END nt_dcv__tielo_1

MACRO nt_dcv__inv_1
  CLASS CORE ;
  FOREIGN nt_dcv__inv_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.380 BY 2.380 ;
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
        RECT 1.065 0.255 1.235 2.050 ;
    END
  END Y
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
        RECT 0.375 0.085 0.545 0.585 ;
        RECT 0.375 1.720 0.545 2.295 ;
        RECT 0.835 0.255 1.065 0.585 ;
        RECT 0.835 1.720 1.065 2.050 ;
  END
END nt_dcv__inv_1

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

MACRO nt_dcv__buf_2
  CLASS CORE ;
  FOREIGN nt_dcv__buf_2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 2.300 BY 2.380 ;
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
        RECT 0.265 0.255 0.435 1.265 ;
        RECT 0.265 1.265 0.435 2.050 ;
        RECT 0.435 1.265 1.085 1.435 ;
        RECT 0.845 0.085 1.015 0.585 ;
        RECT 0.845 1.720 1.015 2.295 ;
        RECT 1.085 0.765 1.255 1.435 ;
        RECT 1.855 0.085 2.025 0.585 ;
        RECT 1.855 1.720 2.025 2.295 ;
  END
END nt_dcv__buf_2

MACRO nt_dcv__buf_4
  CLASS CORE ;
  FOREIGN nt_dcv__buf_4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.220 BY 2.380 ;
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
        RECT 2.285 0.255 2.455 2.050 ;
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
        RECT 0.265 0.255 0.435 1.265 ;
        RECT 0.265 1.265 0.435 2.050 ;
        RECT 0.435 1.265 1.085 1.435 ;
        RECT 0.845 0.085 1.015 0.585 ;
        RECT 0.845 1.720 1.015 2.295 ;
        RECT 1.085 0.765 1.255 1.435 ;
        RECT 1.595 1.275 1.695 1.435 ;
        RECT 1.695 1.265 2.285 1.435 ;
        RECT 1.855 0.085 2.025 0.585 ;
        RECT 1.855 1.720 2.025 2.295 ;
        RECT 2.715 0.085 2.885 0.585 ;
        RECT 2.715 1.720 2.885 2.295 ;
  END
END nt_dcv__buf_4

MACRO nt_dcv__s2d_1
  CLASS CORE ;
  FOREIGN nt_dcv__s2d_1 0 0 ;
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
        RECT 1.425 0.255 1.595 2.050 ;
        RECT 1.425 1.105 1.695 1.275 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.435 1.275 ;
        RECT 0.265 0.255 0.435 2.050 ;
    END
  END Y_N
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
        RECT 0.435 1.265 1.085 1.435 ;
        RECT 0.845 0.085 1.015 0.585 ;
        RECT 0.845 1.720 1.015 2.295 ;
        RECT 1.085 0.765 1.255 1.435 ;
  END
END nt_dcv__s2d_1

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

MACRO nt_dcv__xor2_1
  CLASS CORE ;
  FOREIGN nt_dcv__xor2_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.060 BY 2.380 ;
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
        RECT 0.145 0.255 0.365 2.050 ;
      LAYER met1 ;
        RECT 0.135 1.770 0.425 2.000 ;
        RECT 0.280 1.815 4.700 1.955 ;
        RECT 4.555 1.770 4.845 2.000 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.255 2.615 2.050 ;
    END
  END Y_N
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
        RECT 0.605 0.410 0.775 0.765 ;
        RECT 0.880 1.720 1.050 2.295 ;
        RECT 1.265 1.355 2.445 1.525 ;
        RECT 1.300 0.085 1.470 0.585 ;
        RECT 2.785 0.410 2.955 1.095 ;
        RECT 3.130 1.720 3.300 2.295 ;
        RECT 3.515 1.355 4.615 1.525 ;
        RECT 3.580 0.085 3.750 0.585 ;
        RECT 4.275 0.410 4.445 1.095 ;
        RECT 4.615 0.255 4.785 2.050 ;
  END
END nt_dcv__xor2_1

MACRO nt_dcv__xor3_1
  CLASS CORE ;
  FOREIGN nt_dcv__xor3_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 8.280 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.775 0.765 3.995 1.095 ;
      LAYER met1 ;
        RECT 2.605 0.750 2.895 0.980 ;
        RECT 2.750 0.795 3.860 0.935 ;
        RECT 3.715 0.750 4.005 0.980 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.155 1.095 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.095 0.765 6.295 1.095 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.365 0.765 7.675 1.095 ;
      LAYER met1 ;
        RECT 5.355 1.770 5.645 2.000 ;
        RECT 5.500 1.815 7.450 1.955 ;
        RECT 7.305 1.770 7.595 2.000 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 0.765 4.950 1.095 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.585 0.765 6.900 1.095 ;
    END
  END C_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.325 1.445 2.615 1.615 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.785 3.605 1.955 ;
      LAYER met1 ;
        RECT 0.625 0.720 0.855 1.010 ;
        RECT 0.670 0.865 0.810 1.955 ;
        RECT 0.670 1.815 3.520 1.955 ;
        RECT 1.780 1.770 2.070 2.000 ;
        RECT 3.375 1.770 3.665 2.000 ;
    END
  END Y_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 8.280 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 8.280 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.280 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 8.280 0.085 ;
        RECT 0.000 2.295 8.280 2.465 ;
        RECT 0.260 1.355 0.430 2.050 ;
        RECT 0.430 1.355 2.325 1.525 ;
        RECT 0.655 0.765 0.825 1.095 ;
        RECT 1.050 1.720 1.220 2.295 ;
        RECT 1.055 0.255 1.940 0.585 ;
        RECT 1.445 0.765 1.615 1.355 ;
        RECT 1.840 1.720 2.010 2.050 ;
        RECT 2.325 0.255 2.495 1.445 ;
        RECT 2.665 0.765 2.835 1.095 ;
        RECT 3.005 0.255 3.175 1.525 ;
        RECT 3.435 0.255 3.605 1.785 ;
        RECT 3.435 1.955 3.605 2.050 ;
        RECT 3.990 0.255 4.160 0.585 ;
        RECT 4.780 0.085 4.950 0.585 ;
        RECT 5.415 0.765 5.585 1.970 ;
        RECT 5.755 0.255 5.925 1.525 ;
        RECT 6.730 0.085 6.900 0.585 ;
        RECT 7.365 1.095 7.535 1.970 ;
        RECT 7.580 0.255 7.750 0.585 ;
      LAYER met1 ;
        RECT 0.995 0.380 1.285 0.425 ;
        RECT 0.995 0.425 7.520 0.565 ;
        RECT 0.995 0.565 1.285 0.610 ;
        RECT 2.945 1.325 3.235 1.370 ;
        RECT 2.945 1.370 5.695 1.510 ;
        RECT 2.945 1.510 3.235 1.555 ;
        RECT 3.930 0.380 4.220 0.425 ;
        RECT 3.930 0.565 4.220 0.610 ;
        RECT 5.695 1.325 5.985 1.555 ;
        RECT 7.520 0.380 7.810 0.610 ;
  END
END nt_dcv__xor3_1

MACRO nt_dcv__maj3_1
  CLASS CORE ;
  FOREIGN nt_dcv__maj3_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 6.440 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.785 0.765 3.075 1.275 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.265 0.765 3.535 1.275 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.580 1.095 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.170 0.765 5.835 1.095 ;
    END
  END B_N
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.140 0.765 2.615 1.275 ;
    END
  END C
  PIN C_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.745 0.765 3.995 1.275 ;
    END
  END C_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.165 1.105 4.455 1.275 ;
      LAYER met1 ;
        RECT 0.125 1.770 0.415 2.000 ;
        RECT 0.270 1.815 4.250 1.955 ;
        RECT 4.105 1.770 4.395 2.000 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.105 1.970 1.275 ;
      LAYER met1 ;
        RECT 1.740 1.325 2.030 1.555 ;
        RECT 1.885 1.490 6.170 1.630 ;
        RECT 6.025 1.325 6.315 1.555 ;
    END
  END Y_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 6.440 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 6.440 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.440 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 0.000 2.295 6.440 2.465 ;
        RECT 0.105 1.355 0.435 1.525 ;
        RECT 0.185 1.525 0.355 1.970 ;
        RECT 0.195 0.085 0.365 0.585 ;
        RECT 0.625 0.255 0.795 0.585 ;
        RECT 0.650 1.720 0.820 2.295 ;
        RECT 1.440 1.720 1.800 2.050 ;
        RECT 1.800 0.255 1.970 1.105 ;
        RECT 1.800 1.275 1.970 2.050 ;
        RECT 2.355 0.255 2.525 0.585 ;
        RECT 3.000 0.085 3.170 0.585 ;
        RECT 3.480 0.255 3.650 0.585 ;
        RECT 4.165 0.255 4.335 1.105 ;
        RECT 4.165 1.275 4.335 2.050 ;
        RECT 4.335 1.720 5.000 2.050 ;
        RECT 4.955 0.255 5.125 0.585 ;
        RECT 5.385 0.085 5.555 0.585 ;
        RECT 5.620 1.720 5.790 2.295 ;
        RECT 6.005 1.355 6.335 1.525 ;
      LAYER met1 ;
        RECT 0.565 0.380 0.855 0.425 ;
        RECT 0.565 0.425 2.295 0.565 ;
        RECT 0.565 0.565 0.855 0.610 ;
        RECT 2.295 0.380 2.585 0.610 ;
        RECT 3.420 0.380 3.710 0.425 ;
        RECT 3.420 0.425 4.895 0.565 ;
        RECT 3.420 0.565 3.710 0.610 ;
        RECT 4.895 0.380 5.185 0.610 ;
  END
END nt_dcv__maj3_1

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

MACRO nt_dcv__ao21_1
  CLASS CORE ;
  FOREIGN nt_dcv__ao21_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 4.140 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 1.000 1.095 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.175 1.095 ;
    END
  END A1_N
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.325 1.095 ;
    END
  END A2
  PIN A2_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 0.765 3.630 1.095 ;
    END
  END A2_N
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.765 1.695 1.095 ;
    END
  END B1
  PIN B1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.765 2.655 1.095 ;
    END
  END B1_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.825 0.255 3.075 1.525 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.355 1.235 1.615 ;
      LAYER met1 ;
        RECT 1.110 1.770 1.400 2.000 ;
        RECT 1.255 1.815 2.695 1.955 ;
        RECT 2.550 1.770 2.840 2.000 ;
    END
  END Y_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 4.140 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 4.140 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 4.140 0.085 ;
        RECT 0.000 2.295 4.140 2.465 ;
        RECT 0.195 0.085 0.365 0.585 ;
        RECT 1.005 1.355 1.065 1.525 ;
        RECT 1.170 0.255 1.340 1.355 ;
        RECT 1.170 1.615 1.235 2.050 ;
        RECT 1.235 1.355 1.340 2.050 ;
        RECT 1.550 1.355 1.720 2.050 ;
        RECT 1.720 1.355 2.825 1.525 ;
        RECT 1.765 0.085 1.935 0.585 ;
        RECT 2.080 1.720 2.250 2.295 ;
        RECT 2.610 1.720 2.780 2.050 ;
        RECT 3.075 1.355 3.325 1.525 ;
        RECT 3.675 0.085 3.845 0.585 ;
  END
END nt_dcv__ao21_1

MACRO nt_dcv__mux2_1
  CLASS CORE ;
  FOREIGN nt_dcv__mux2_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 5.060 BY 2.380 ;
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
        RECT 0.145 0.255 0.365 2.050 ;
      LAYER met1 ;
        RECT 0.135 1.770 0.425 2.000 ;
        RECT 0.280 1.815 4.710 1.955 ;
        RECT 4.565 1.770 4.855 2.000 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.255 2.615 2.050 ;
    END
  END Y_N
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
        RECT 0.880 1.720 1.050 2.295 ;
        RECT 1.265 1.355 2.445 1.525 ;
        RECT 1.300 0.085 1.470 0.585 ;
        RECT 3.130 1.720 3.300 2.295 ;
        RECT 3.515 1.355 4.625 1.525 ;
        RECT 3.580 0.085 3.750 0.585 ;
        RECT 4.625 0.255 4.795 2.050 ;
  END
END nt_dcv__mux2_1

MACRO nt_dcv__dff_1
  CLASS CORE ;
  FOREIGN nt_dcv__dff_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 11.960 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 0.765 4.915 1.095 ;
      LAYER met1 ;
        RECT 4.685 0.750 4.975 0.980 ;
        RECT 4.830 0.795 6.735 0.935 ;
        RECT 6.590 0.750 6.880 0.980 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 0.765 2.155 1.095 ;
    END
  END D
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 0.775 1.095 ;
    END
  END D_N
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.805 0.255 9.975 2.050 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.185 0.255 11.355 2.050 ;
    END
  END Q_N
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.140 11.960 2.620 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.960 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 1.200 11.960 2.380 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.960 0.780 ;
    END
  END VNB
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 11.960 0.085 ;
        RECT 0.000 2.295 11.960 2.465 ;
        RECT 0.195 0.255 0.365 0.585 ;
        RECT 1.160 1.310 1.490 1.480 ;
        RECT 1.240 0.085 1.410 0.585 ;
        RECT 2.325 0.255 2.495 2.050 ;
        RECT 2.495 1.310 3.445 1.480 ;
        RECT 2.665 0.765 3.615 1.095 ;
        RECT 2.930 0.085 3.100 0.585 ;
        RECT 2.930 1.720 3.100 2.295 ;
        RECT 3.615 0.255 3.785 2.050 ;
        RECT 4.175 0.085 4.345 0.585 ;
        RECT 4.175 1.720 4.345 2.295 ;
        RECT 5.085 0.255 5.255 2.050 ;
        RECT 5.645 0.255 5.815 1.480 ;
        RECT 5.985 1.310 6.315 1.480 ;
        RECT 6.065 0.410 6.235 1.310 ;
        RECT 6.650 0.085 6.820 0.585 ;
        RECT 6.650 0.765 6.820 1.095 ;
        RECT 7.155 1.310 7.485 1.480 ;
        RECT 7.235 1.480 7.405 1.970 ;
        RECT 7.655 0.255 7.825 2.050 ;
        RECT 7.825 1.310 8.775 1.480 ;
        RECT 7.995 0.765 8.945 1.095 ;
        RECT 8.260 0.085 8.430 0.585 ;
        RECT 8.260 1.720 8.430 2.295 ;
        RECT 8.945 0.255 9.115 2.050 ;
        RECT 10.145 1.310 10.475 1.480 ;
        RECT 10.440 0.085 10.610 0.585 ;
        RECT 10.440 1.720 10.610 2.295 ;
        RECT 10.735 0.765 10.905 1.095 ;
      LAYER met1 ;
        RECT 0.135 0.380 0.425 0.425 ;
        RECT 0.135 0.425 6.005 0.565 ;
        RECT 0.135 0.565 0.425 0.610 ;
        RECT 1.180 1.280 1.470 1.325 ;
        RECT 1.180 1.325 5.025 1.465 ;
        RECT 1.180 1.465 1.470 1.510 ;
        RECT 2.265 1.770 2.555 1.815 ;
        RECT 2.265 1.815 7.175 1.955 ;
        RECT 2.265 1.955 2.555 2.000 ;
        RECT 3.555 0.380 3.845 0.425 ;
        RECT 3.555 0.565 3.845 0.610 ;
        RECT 5.025 1.280 5.315 1.510 ;
        RECT 5.585 1.280 5.875 1.325 ;
        RECT 5.585 1.325 10.165 1.465 ;
        RECT 5.585 1.465 5.875 1.510 ;
        RECT 6.005 0.380 6.295 0.610 ;
        RECT 7.175 1.770 7.465 2.000 ;
        RECT 7.595 0.750 7.885 0.795 ;
        RECT 7.595 0.795 10.675 0.935 ;
        RECT 7.595 0.935 7.885 0.980 ;
        RECT 8.885 1.280 9.175 1.325 ;
        RECT 8.885 1.465 9.175 1.510 ;
        RECT 10.165 1.280 10.455 1.510 ;
        RECT 10.675 0.750 10.965 0.980 ;
  END
END nt_dcv__dff_1

END LIBRARY
