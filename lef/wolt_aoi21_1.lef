VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wolt_aoi21_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wolt_aoi21_1 0 0 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.115 1.180 1.375 ;
        RECT 0.855 1.375 1.065 1.965 ;
        RECT 0.495 1.965 1.065 2.125 ;
        RECT 0.495 2.125 0.655 2.845 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.575 1.585 1.890 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.575 2.065 1.890 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.195 1.575 0.625 1.785 ;
    END
  END B1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.530 2.700 1.690 3.560 ;
        RECT 0.000 3.560 2.400 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
        RECT 0.495 0.220 0.655 1.375 ;
        RECT 2.065 0.220 2.225 1.295 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.040 2.245 2.200 2.845 ;
      RECT 1.010 2.305 2.040 2.465 ;
      RECT 1.010 2.465 1.170 2.960 ;
  END
END wolt_aoi21_1
END LIBRARY
