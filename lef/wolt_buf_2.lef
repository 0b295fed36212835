VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wolt_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wolt_buf_2 0 0 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 0.765 1.545 3.070 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1224 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.625 1.890 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.840 2.740 1.000 3.560 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
        RECT 0.850 0.220 1.010 1.025 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.325 0.770 0.485 1.395 ;
      RECT 0.485 1.235 0.990 1.395 ;
      RECT 0.990 1.235 1.150 2.070 ;
      RECT 0.325 2.070 1.150 2.230 ;
      RECT 0.325 2.230 0.485 3.000 ;
  END
END wolt_buf_2
END LIBRARY
