VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wolt_tielo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wolt_tielo 0 0 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1224 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0702 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 1.115 0.560 1.575 ;
        RECT 0.335 1.575 0.625 1.785 ;
        RECT 0.210 1.760 0.335 1.920 ;
        RECT 0.335 1.785 0.560 1.920 ;
    END
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.400 2.210 0.560 3.560 ;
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
        RECT 0.925 0.220 1.085 1.375 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.910 1.580 1.260 1.740 ;
      RECT 0.910 1.740 1.070 2.460 ;
  END
END wolt_tielo
END LIBRARY
