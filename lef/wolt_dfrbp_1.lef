VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wolt_dfrbp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wolt_dfrbp_1 0 0 ;
  SIZE 13.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.310 1.115 12.585 1.375 ;
        RECT 12.375 1.375 12.585 2.175 ;
        RECT 12.310 2.175 12.585 2.775 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.335 0.995 13.545 2.470 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.625 1.890 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.790 1.115 2.025 1.375 ;
        RECT 1.815 1.375 2.025 2.210 ;
        RECT 1.790 2.210 2.025 2.470 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.055 2.835 7.345 3.380 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.985 2.080 5.145 3.560 ;
        RECT 10.255 2.080 10.415 3.560 ;
        RECT 0.745 2.210 0.905 3.560 ;
        RECT 6.020 2.210 6.180 3.560 ;
        RECT 11.275 2.210 11.435 3.560 ;
        RECT 12.825 2.210 12.985 3.560 ;
        RECT 0.000 3.560 13.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 13.920 0.220 ;
        RECT 0.755 0.220 0.915 1.375 ;
        RECT 5.000 0.220 5.160 1.395 ;
        RECT 6.550 0.220 6.710 1.240 ;
        RECT 11.030 0.220 11.190 1.375 ;
        RECT 12.835 0.220 12.995 1.375 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.165 0.400 0.455 0.715 ;
      RECT 3.200 0.400 3.490 0.715 ;
      RECT 7.400 0.400 7.690 0.715 ;
      RECT 11.735 0.400 12.025 0.715 ;
      RECT 0.230 0.715 0.390 1.375 ;
      RECT 11.800 0.715 11.960 1.115 ;
      RECT 7.060 0.760 7.220 2.470 ;
      RECT 5.510 0.980 5.670 1.600 ;
      RECT 1.265 1.115 1.440 2.380 ;
      RECT 11.785 1.115 11.960 2.470 ;
      RECT 2.860 1.135 3.020 3.220 ;
      RECT 4.475 1.135 4.635 2.340 ;
      RECT 8.610 1.135 8.900 1.345 ;
      RECT 9.745 1.135 9.905 1.760 ;
      RECT 8.675 1.345 8.835 2.340 ;
      RECT 11.105 1.575 11.395 1.890 ;
      RECT 3.990 1.580 4.280 1.895 ;
      RECT 8.190 1.580 8.480 1.895 ;
      RECT 4.920 1.600 7.060 1.760 ;
      RECT 9.905 1.600 10.765 1.760 ;
      RECT 10.765 1.600 10.925 2.340 ;
      RECT 2.390 1.605 2.680 1.920 ;
      RECT 3.200 1.605 3.490 1.920 ;
      RECT 7.400 1.605 7.690 1.920 ;
      RECT 9.275 1.605 9.565 1.920 ;
      RECT 5.510 1.760 5.670 2.470 ;
      RECT 9.745 1.760 9.905 2.340 ;
      RECT 0.230 2.210 0.390 3.220 ;
      RECT 1.200 2.380 1.490 2.590 ;
      RECT 0.180 3.220 0.440 3.380 ;
      RECT 2.810 3.220 3.070 3.380 ;
    LAYER Metal2 ;
      RECT 3.245 0.465 3.445 1.855 ;
      RECT 7.445 0.465 7.645 1.855 ;
      RECT 8.610 1.140 11.150 1.340 ;
      RECT 11.150 1.140 11.350 1.825 ;
      RECT 2.435 1.565 2.635 2.385 ;
      RECT 9.320 1.565 9.520 2.585 ;
      RECT 4.035 1.645 4.235 2.385 ;
      RECT 8.235 1.645 8.435 2.385 ;
      RECT 1.245 2.340 1.445 2.385 ;
      RECT 1.245 2.385 1.445 2.630 ;
      RECT 1.445 2.385 9.320 2.585 ;
  END
END wolt_dfrbp_1
END LIBRARY
