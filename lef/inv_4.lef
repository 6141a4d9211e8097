# LEF abstract of inv_4, written by urlac.layout.lef from the drawn shapes; rebuild it with make cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_4 0 0 ;
  SIZE 3.84 BY 6.72 ;
  SYMMETRY X Y ;
  SITE urlac_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 3.7500 ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 4.025 0.61 4.375 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.8600 ;
    PORT
      LAYER Metal1 ;
        RECT 1.005 3.035 1.165 4.12 ;
        RECT 2.665 3.035 2.825 6.285 ;
        RECT 1.79 4.025 2.05 4.12 ;
        RECT 1.005 4.12 2.665 4.28 ;
        RECT 1.005 4.28 1.165 6.285 ;
        RECT 1.79 4.28 2.05 4.375 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 5.005 0.335 6.5 ;
        RECT 1.835 5.005 1.995 6.5 ;
        RECT 3.495 5.005 3.655 6.5 ;
        RECT 0 6.5 3.84 6.94 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.69 3.84 0.99 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.175 0.22 0.335 3.635 ;
        RECT 1.835 0.22 1.995 3.635 ;
        RECT 3.495 0.22 3.655 3.635 ;
    END
  END VSS
END inv_4

END LIBRARY
