VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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

END LIBRARY
