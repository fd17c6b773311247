VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__cmlbias_1
  CLASS CORE ;
  FOREIGN nt_dcv__cmlbias_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 2.300 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN BIAS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.255 1.005 2.050 ;
        RECT 1.755 0.255 1.925 2.050 ;
      LAYER met1 ;
        RECT 0.000 0.750 2.300 0.980 ;
    END
  END BIAS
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
        RECT 0.295 1.355 0.625 1.525 ;
        RECT 0.375 0.085 0.545 1.355 ;
        RECT 1.295 0.085 1.465 0.585 ;
        RECT 1.295 1.720 1.465 2.295 ;
  END
END nt_dcv__cmlbias_1

END LIBRARY
