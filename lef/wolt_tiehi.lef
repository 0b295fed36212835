VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wolt_tiehi
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wolt_tiehi 0 0 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1836 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0522 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.575 1.105 1.785 ;
        RECT 1.105 1.580 1.230 1.740 ;
        RECT 0.880 1.785 1.040 2.460 ;
    END
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.370 2.210 0.530 3.560 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
        RECT 0.895 0.220 1.055 1.375 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.370 1.115 0.530 1.760 ;
      RECT 0.180 1.760 0.530 1.920 ;
  END
END wolt_tiehi
END LIBRARY
