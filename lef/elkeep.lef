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

MACRO ek_dfrbp_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ek_dfrbp_1 0 0 ;
  SIZE 12.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1378 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 0.96 1.105 1.28 ;
        RECT 0.565 1.04 1.105 1.2 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1092 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.735 1.64 3.025 1.96 ;
        RECT 2.735 1.72 3.225 1.88 ;
    END
  END D
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3276 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.735 0.96 3.24 1.28 ;
        RECT 2.455 1.04 3.24 1.2 ;
    END
  END RESET_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.13 0.5 11.29 3.28 ;
        RECT 10.895 2.32 11.29 2.64 ;
        RECT 10.875 2.4 11.29 2.56 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.33 0.5 12.49 1.2 ;
        RECT 11.565 1.04 12.49 1.2 ;
        RECT 11.565 1.04 11.725 2.56 ;
        RECT 11.515 1.72 11.775 1.88 ;
        RECT 12.335 2.32 12.625 2.64 ;
        RECT 11.565 2.4 12.625 2.56 ;
        RECT 12.33 2.4 12.49 3.28 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.87 3.02 1.03 4 ;
        RECT 2.76 3.02 2.92 4 ;
        RECT 5.49 3.02 5.65 4 ;
        RECT 6.69 3.02 6.85 4 ;
        RECT 9.42 3.02 9.58 4 ;
        RECT 10.62 3.02 10.78 4 ;
        RECT 11.82 3.02 11.98 4 ;
        RECT 0 3.56 12.96 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.96 0.22 ;
        RECT 0.87 -0.22 1.03 0.76 ;
        RECT 2.07 -0.22 2.23 0.76 ;
        RECT 6.18 -0.22 6.34 0.76 ;
        RECT 6.69 -0.22 6.85 0.76 ;
        RECT 9.42 -0.22 9.58 0.76 ;
        RECT 11.82 -0.22 11.98 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.18 0.5 0.34 3.28 ;
      RECT 1.56 0.5 1.72 3.28 ;
      RECT 3.45 0.5 3.61 3.28 ;
      RECT 4.32 0.5 4.48 3.28 ;
      RECT 7.38 0.5 7.54 3.28 ;
      RECT 8.25 0.5 8.41 1.2 ;
      RECT 10.62 0.5 10.78 1.88 ;
      RECT 4.93 0.96 5.22 1.28 ;
      RECT 6.88 0.96 7.17 1.28 ;
      RECT 10.12 0.96 10.41 1.28 ;
      RECT 3.835 1.04 4.095 1.2 ;
      RECT 3.885 1.04 4.045 1.96 ;
      RECT 4.93 1.04 5.955 1.2 ;
      RECT 5.745 1.04 5.955 1.54 ;
      RECT 6.69 1.04 7.17 1.28 ;
      RECT 6.69 1.04 6.85 1.54 ;
      RECT 8.25 1.04 10.41 1.2 ;
      RECT 9.165 1.04 9.325 1.88 ;
      RECT 5.745 1.38 6.85 1.54 ;
      RECT 7.815 1.38 8.895 1.54 ;
      RECT 7.815 1.38 8.04 1.96 ;
      RECT 1.06 1.64 1.35 1.96 ;
      RECT 3.82 1.64 4.11 1.96 ;
      RECT 4.69 1.64 4.98 1.96 ;
      RECT 4.705 1.64 4.965 2.22 ;
      RECT 7.75 1.64 8.04 1.96 ;
      RECT 7.765 1.64 8.025 2.22 ;
      RECT 9.61 1.64 9.9 1.96 ;
      RECT 12.01 1.64 12.3 1.96 ;
      RECT 0.18 1.72 1.35 1.88 ;
      RECT 5.185 1.72 7.54 1.88 ;
      RECT 8.25 1.72 9.325 1.88 ;
      RECT 8.25 1.72 8.41 3.28 ;
      RECT 10.185 1.72 10.78 1.88 ;
      RECT 10.185 1.72 10.345 2.56 ;
      RECT 6.435 2.06 7.155 2.22 ;
      RECT 6.435 2.06 6.595 2.56 ;
      RECT 1.06 2.32 1.35 2.64 ;
      RECT 3.82 2.32 4.11 2.64 ;
      RECT 8.62 2.32 8.91 2.64 ;
      RECT 1.06 2.4 1.72 2.56 ;
      RECT 2.07 2.4 3.61 2.56 ;
      RECT 2.07 2.4 2.23 3.28 ;
      RECT 4.32 2.4 6.595 2.56 ;
      RECT 6.18 2.4 6.34 3.28 ;
      RECT 9.115 2.4 10.345 2.56 ;
      RECT 9.93 2.4 10.09 3.28 ;
    LAYER Via1 ;
      RECT 3 1.025 3.19 1.215 ;
      RECT 4.98 1.025 5.17 1.215 ;
      RECT 6.93 1.025 7.12 1.215 ;
      RECT 10.17 1.025 10.36 1.215 ;
      RECT 1.11 1.705 1.3 1.895 ;
      RECT 3.87 1.705 4.06 1.895 ;
      RECT 4.74 1.705 4.93 1.895 ;
      RECT 7.8 1.705 7.99 1.895 ;
      RECT 9.66 1.705 9.85 1.895 ;
      RECT 12.06 1.705 12.25 1.895 ;
      RECT 1.11 2.385 1.3 2.575 ;
      RECT 3.87 2.385 4.06 2.575 ;
      RECT 8.67 2.385 8.86 2.575 ;
    LAYER Metal2 ;
      RECT 2.95 0.975 3.24 1.265 ;
      RECT 4.93 0.975 5.22 1.265 ;
      RECT 6.88 0.975 7.17 1.265 ;
      RECT 10.12 0.975 10.41 1.265 ;
      RECT 2.95 1.02 5.22 1.22 ;
      RECT 6.88 1.02 8.43 1.22 ;
      RECT 8.23 1.02 8.43 1.56 ;
      RECT 10.12 1.02 12 1.22 ;
      RECT 11.8 1.02 12 1.9 ;
      RECT 8.23 1.36 8.865 1.56 ;
      RECT 8.665 1.36 8.865 1.9 ;
      RECT 1.06 1.655 1.35 1.945 ;
      RECT 3.82 1.655 4.11 1.945 ;
      RECT 4.69 1.655 4.98 1.945 ;
      RECT 7.75 1.655 8.04 1.945 ;
      RECT 9.61 1.655 9.9 1.945 ;
      RECT 11.8 1.655 12.3 1.9 ;
      RECT 12.01 1.655 12.3 1.945 ;
      RECT 1.06 1.7 8.04 1.9 ;
      RECT 8.665 1.7 9.9 1.9 ;
      RECT 1.06 2.335 1.35 2.625 ;
      RECT 3.82 2.335 4.11 2.625 ;
      RECT 8.62 2.335 8.91 2.625 ;
      RECT 1.06 2.38 8.91 2.58 ;
  END
END ek_dfrbp_1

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
