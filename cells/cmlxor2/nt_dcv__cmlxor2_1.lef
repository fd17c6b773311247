VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nt_dcv__cmlxor2_1
  CLASS CORE ;
  FOREIGN nt_dcv__cmlxor2_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 8.280 BY 2.380 ;
  SYMMETRY X Y ;
  SITE nt_dcv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.765 1.695 1.435 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.105 2.175 1.275 ;
        RECT 2.005 0.765 2.175 1.890 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 0.765 4.915 1.435 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 0.765 3.535 1.435 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.430 0.255 2.600 1.435 ;
        RECT 2.430 1.105 2.615 1.275 ;
        RECT 5.535 0.255 5.705 1.435 ;
      LAYER met1 ;
        RECT 2.355 1.220 2.675 1.480 ;
        RECT 5.460 1.220 5.780 1.480 ;
        RECT 6.830 1.220 7.150 1.480 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.105 1.355 1.275 ;
        RECT 1.185 0.255 1.355 2.050 ;
        RECT 6.565 0.255 6.735 2.050 ;
      LAYER met1 ;
        RECT 1.125 1.770 1.415 2.000 ;
        RECT 1.270 1.815 6.650 1.955 ;
        RECT 6.505 1.770 6.795 2.000 ;
    END
  END Y_N
  PIN BIAS
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.750 8.280 0.980 ;
    END
  END BIAS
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
        RECT 0.105 1.355 0.435 1.525 ;
        RECT 0.185 0.085 0.355 1.355 ;
        RECT 0.725 1.720 0.895 2.295 ;
        RECT 1.765 0.255 1.935 0.585 ;
        RECT 2.175 1.720 6.225 1.890 ;
        RECT 3.135 0.255 3.305 0.585 ;
        RECT 3.595 0.255 3.765 0.585 ;
        RECT 4.055 0.085 4.225 0.585 ;
        RECT 4.055 0.765 4.225 1.095 ;
        RECT 4.515 0.255 4.685 0.585 ;
        RECT 4.975 0.255 5.145 0.585 ;
        RECT 5.995 0.255 6.165 0.585 ;
        RECT 6.225 0.765 6.395 1.890 ;
        RECT 6.905 1.265 7.075 2.050 ;
        RECT 7.365 1.720 7.535 2.295 ;
        RECT 7.655 1.355 7.985 1.525 ;
        RECT 7.735 0.085 7.905 1.355 ;
      LAYER met1 ;
        RECT 1.705 0.380 1.995 0.425 ;
        RECT 1.705 0.425 3.075 0.565 ;
        RECT 1.705 0.565 1.995 0.610 ;
        RECT 3.075 0.380 3.365 0.610 ;
        RECT 3.535 0.380 3.825 0.425 ;
        RECT 3.535 0.425 4.455 0.565 ;
        RECT 3.535 0.565 3.825 0.610 ;
        RECT 4.455 0.380 4.745 0.610 ;
        RECT 4.915 0.380 5.205 0.425 ;
        RECT 4.915 0.425 5.935 0.565 ;
        RECT 4.915 0.565 5.205 0.610 ;
        RECT 5.935 0.380 6.225 0.610 ;
      LAYER met2 ;
        RECT 2.355 1.220 7.150 1.480 ;
  END
END nt_dcv__cmlxor2_1

END LIBRARY
