VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wolt_nand2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wolt_nand2_1 0 0 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3820 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.420 1.035 1.580 1.395 ;
        RECT 0.855 1.235 1.420 1.395 ;
        RECT 0.855 1.395 1.065 2.460 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1534 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.575 1.585 1.890 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1534 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.625 1.890 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.370 2.200 0.530 3.560 ;
        RECT 1.390 2.200 1.550 3.560 ;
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
        RECT 0.370 0.220 0.530 1.295 ;
    END
  END VSS
END wolt_nand2_1
END LIBRARY
