VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wolt_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wolt_inv_1 0 0 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3060 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.115 1.065 2.460 ;
    END
  END Y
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
        RECT 0.370 2.200 0.530 3.560 ;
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
        RECT 0.370 0.220 0.530 1.375 ;
    END
  END VSS
END wolt_inv_1
END LIBRARY
