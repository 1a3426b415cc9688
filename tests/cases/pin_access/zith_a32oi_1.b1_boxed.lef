# zith_a32oi_1 as generated before pin landings (7 sites): B1 boxed in at the Metal1 space by A1 and Y,
# out of every Metal2 track's reach at three of the seven offsets (DRT-0073 in the ncl_add4 flow).
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO zith_a32oi_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN zith_a32oi_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7068 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.72 0.78 1.1 0.94 ;
        RECT 0.94 0.78 1.1 1.45 ;
        RECT 0.94 1.29 1.44 1.45 ;
        RECT 1.28 1.29 1.44 2.52 ;
    END
  END Y
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.43 1.12 0.59 1.84 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.64 1.58 2.8 1.96 ;
        RECT 2.64 1.8 2.97 1.96 ;
        RECT 2.81 1.8 2.97 2.13 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.13 1.58 2.29 1.96 ;
        RECT 2.13 1.63 2.34 1.96 ;
        RECT 2.13 1.8 2.46 1.96 ;
        RECT 2.3 1.63 2.34 2.13 ;
        RECT 2.3 1.8 2.46 2.13 ;
    END
  END A3
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.77 1.63 1.1 1.79 ;
        RECT 0.94 1.63 1.1 2.13 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.62 1.58 1.78 1.84 ;
        RECT 1.62 1.63 1.95 1.84 ;
        RECT 1.79 1.63 1.95 2.13 ;
    END
  END B2
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 0.26 2.26 0.42 4 ;
        RECT 2.25 2.99 2.51 3.15 ;
        RECT 2.3 2.99 2.46 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 1.74 0.61 2 0.77 ;
        RECT 1.79 -0.22 1.95 0.77 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.26 0.44 0.42 0.82 ;
      RECT 0.26 0.44 1.44 0.6 ;
      RECT 0.77 2.43 0.93 3.03 ;
      RECT 0.77 2.82 1.95 2.98 ;
      RECT 1.28 0.44 1.44 1.11 ;
      RECT 1.28 0.95 2.97 1.11 ;
      RECT 1.79 2.43 1.95 3.03 ;
      RECT 1.79 2.65 2.97 2.81 ;
      RECT 2.76 2.31 2.97 2.81 ;
      RECT 2.76 2.31 3.02 2.47 ;
      RECT 2.81 0.56 2.97 1.16 ;
      RECT 2.81 2.31 2.97 3.2 ;
  END
END zith_a32oi_1
END LIBRARY
