# Elkeep cell abstracts, written from the GDS by elkeep.views.lef. Do not edit.
# SITE CoreSite is the kit's: read sg13g2_tech.lef and sg13g2_stdcell.lef first.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ek_dand2_r4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ek_dand2_r4_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.247 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.46 1.38 3.72 1.73 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.247 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.94 1.545 4.2 1.895 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.546 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.11 2.075 4.625 2.235 ;
        RECT 3.805 2.075 4.235 2.285 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.506 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0195 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.58 0.34 2.235 ;
        RECT 0.13 1.57 0.34 2 ;
        RECT 0.18 2.075 1.59 2.235 ;
        RECT 0.69 2.075 0.85 3.14 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 3.02 0.34 4 ;
        RECT 1.2 3.02 1.36 4 ;
        RECT 2.28 3.02 2.44 4 ;
        RECT 0 3.56 5.76 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0.69 -0.22 0.85 0.76 ;
        RECT 1.71 -0.22 1.87 0.76 ;
        RECT 4.67 -0.22 4.83 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.12 0.655 3.28 1.7 ;
      RECT 1.15 1.2 2.43 1.36 ;
      RECT 4.11 1.2 5.39 1.36 ;
      RECT 0.78 1.54 3.28 1.7 ;
      RECT 1.77 1.54 1.93 3.23 ;
  END
END ek_dand2_r4_1

MACRO ek_dor8_r4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ek_dor8_r4_1 0 0 ;
  SIZE 14.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.247 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.11 1.545 2.37 1.895 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.247 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.13 1.545 3.39 1.895 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.247 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.15 1.545 4.41 1.895 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.247 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.17 1.545 5.43 1.895 ;
    END
  END D
  PIN E
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.247 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.19 1.545 6.45 1.895 ;
    END
  END E
  PIN F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.247 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.21 1.545 7.47 1.895 ;
    END
  END F
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.247 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.23 1.545 8.49 1.895 ;
    END
  END G
  PIN H
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.247 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.25 1.545 9.51 1.895 ;
    END
  END H
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 1.17 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.11 2.075 10.275 2.235 ;
        RECT 9.455 2.075 9.885 2.285 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.506 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0195 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 0.58 0.34 2.235 ;
        RECT 0.13 1.57 0.34 2 ;
        RECT 0.18 2.075 1.59 2.235 ;
        RECT 0.69 2.075 0.85 3.14 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.18 3.02 0.34 4 ;
        RECT 1.2 3.02 1.36 4 ;
        RECT 2.28 3.02 2.44 4 ;
        RECT 0 3.56 14.4 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 14.4 0.22 ;
        RECT 0.69 -0.22 0.85 0.76 ;
        RECT 10.32 -0.22 10.48 0.76 ;
        RECT 11.34 -0.22 11.5 0.76 ;
        RECT 12.36 -0.22 12.52 0.76 ;
        RECT 13.38 -0.22 13.54 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.6 0.55 10.02 0.71 ;
      RECT 1.6 1.2 9.51 1.36 ;
      RECT 1.65 1.2 1.81 1.7 ;
      RECT 9.76 1.2 14.1 1.36 ;
      RECT 0.81 1.54 1.93 1.7 ;
      RECT 1.77 1.54 1.93 3.25 ;
      RECT 1.72 2.67 3 2.83 ;
  END
END ek_dor8_r4_1

END LIBRARY
