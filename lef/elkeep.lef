# Elkeep cell abstracts, written from the GDS by elkeep.views.lef. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO ek_dand2_r4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ek_dand2_r4 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.545 1.9 2.755 2.4 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.115 1.27 2.325 1.77 ;
    END
  END B
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.685 1.9 1.895 2.4 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.265 0.5 0.425 1.8 ;
        RECT 1.005 1.75 1.165 1.8 ;
        RECT 0.265 1.8 1.165 1.96 ;
        RECT 0.265 1.96 0.425 3.17 ;
        RECT 1.005 1.96 1.165 2.01 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.775 2.23 0.935 3.56 ;
        RECT 1.855 2.92 2.015 3.56 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.805 0.22 0.965 0.915 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.935 0.53 3.095 2.58 ;
      RECT 0.605 1.27 0.765 1.32 ;
      RECT 1.345 1.27 1.505 1.32 ;
      RECT 0.605 1.32 1.505 1.48 ;
      RECT 0.605 1.48 0.765 1.53 ;
      RECT 1.345 1.48 1.505 2.58 ;
      RECT 1.345 2.58 3.095 2.74 ;
      RECT 1.345 2.74 1.505 3.18 ;
  END
END ek_dand2_r4

END LIBRARY
