VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wolt_nor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wolt_nor2_1 0 0 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4955 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.115 1.065 2.230 ;
        RECT 1.065 2.070 1.550 2.230 ;
        RECT 1.390 2.230 1.550 3.055 ;
    END
  END Y
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1893 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.625 1.890 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1893 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.575 1.585 1.890 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.355 2.115 0.515 3.560 ;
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
        RECT 0.355 0.220 0.515 1.375 ;
        RECT 1.405 0.220 1.565 1.375 ;
    END
  END VSS
END wolt_nor2_1
END LIBRARY
