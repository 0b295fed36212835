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
    ANTENNADIFFAREA 0.4878 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.135 1.130 1.395 ;
        RECT 0.855 1.395 1.065 1.965 ;
        RECT 0.430 1.965 0.590 3.020 ;
        RECT 0.590 1.965 1.065 2.125 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2789 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.575 1.585 1.890 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2789 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 1.575 2.065 1.890 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1794 LAYER Metal1 ;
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
        RECT 1.510 2.660 1.670 3.560 ;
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
        RECT 0.430 0.220 0.590 1.395 ;
        RECT 2.065 0.220 2.225 1.325 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.050 2.210 2.210 3.150 ;
      RECT 0.955 2.305 2.050 2.465 ;
      RECT 0.955 2.465 1.115 2.960 ;
  END
END wolt_aoi21_1
END LIBRARY
