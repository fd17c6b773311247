VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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
