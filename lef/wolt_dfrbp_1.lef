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
    ANTENNADIFFAREA 0.3978 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.310 1.115 12.585 1.375 ;
        RECT 12.375 1.375 12.585 2.165 ;
        RECT 12.310 2.165 12.585 2.765 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3876 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 13.335 0.995 13.545 2.460 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1224 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.625 1.890 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3060 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0000 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.780 1.115 2.025 1.375 ;
        RECT 1.815 1.375 2.025 2.200 ;
        RECT 1.780 2.200 2.025 2.460 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2676 LAYER Metal1 ;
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
        RECT 4.975 2.080 5.135 3.560 ;
        RECT 10.255 2.080 10.415 3.560 ;
        RECT 0.735 2.200 0.895 3.560 ;
        RECT 6.010 2.200 6.170 3.560 ;
        RECT 11.275 2.200 11.435 3.560 ;
        RECT 12.825 2.200 12.985 3.560 ;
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
        RECT 0.745 0.220 0.905 1.375 ;
        RECT 4.990 0.220 5.150 1.395 ;
        RECT 6.550 0.220 6.710 1.295 ;
        RECT 11.035 0.220 11.195 1.375 ;
        RECT 12.835 0.220 12.995 1.375 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.155 0.400 0.445 0.715 ;
      RECT 3.190 0.400 3.480 0.715 ;
      RECT 7.400 0.400 7.690 0.715 ;
      RECT 11.735 0.400 12.025 0.715 ;
      RECT 0.220 0.715 0.380 1.375 ;
      RECT 11.800 0.715 11.960 1.115 ;
      RECT 7.060 0.760 7.220 2.460 ;
      RECT 5.500 1.035 5.660 1.600 ;
      RECT 1.255 1.115 1.430 2.380 ;
      RECT 11.785 1.115 11.960 2.460 ;
      RECT 2.850 1.135 3.010 3.220 ;
      RECT 4.465 1.135 4.625 2.340 ;
      RECT 8.610 1.135 8.900 1.345 ;
      RECT 9.745 1.135 9.905 1.760 ;
      RECT 8.675 1.345 8.835 2.340 ;
      RECT 11.105 1.575 11.395 1.890 ;
      RECT 3.980 1.580 4.270 1.895 ;
      RECT 8.190 1.580 8.480 1.895 ;
      RECT 4.910 1.600 7.060 1.760 ;
      RECT 9.905 1.600 10.765 1.760 ;
      RECT 10.765 1.600 10.925 2.340 ;
      RECT 2.380 1.605 2.670 1.920 ;
      RECT 3.190 1.605 3.480 1.920 ;
      RECT 7.400 1.605 7.690 1.920 ;
      RECT 9.275 1.605 9.565 1.920 ;
      RECT 5.500 1.760 5.660 2.460 ;
      RECT 9.745 1.760 9.905 2.340 ;
      RECT 0.220 2.200 0.380 3.220 ;
      RECT 1.190 2.380 1.480 2.590 ;
      RECT 0.170 3.220 0.430 3.380 ;
      RECT 2.800 3.220 3.060 3.380 ;
    LAYER Metal2 ;
      RECT 3.235 0.465 3.435 1.855 ;
      RECT 7.445 0.465 7.645 1.855 ;
      RECT 8.610 1.140 11.150 1.340 ;
      RECT 11.150 1.140 11.350 1.825 ;
      RECT 2.425 1.565 2.625 2.385 ;
      RECT 9.320 1.565 9.520 2.585 ;
      RECT 4.025 1.645 4.225 2.385 ;
      RECT 8.235 1.645 8.435 2.385 ;
      RECT 1.235 2.340 1.435 2.385 ;
      RECT 1.235 2.385 1.435 2.630 ;
      RECT 1.435 2.385 9.320 2.585 ;
  END
END wolt_dfrbp_1
END LIBRARY
