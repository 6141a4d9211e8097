# LEF abstract of tap, written by urlac.layout.lef from the drawn shapes; rebuild it with make cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN tap 0 0 ;
  SIZE 1.92 BY 6.72 ;
  SYMMETRY X Y ;
  SITE urlac_hv ;
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.71 5.085 1.21 6.315 ;
        RECT 0.69 6.315 1.23 6.5 ;
        RECT 0 6.5 1.92 6.94 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.665 0.4 0.875 0.985 ;
      LAYER Metal2 ;
        RECT 0 0.69 1.92 0.99 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 1.055 0.22 1.215 3.55 ;
    END
  END VSS
END tap

END LIBRARY
