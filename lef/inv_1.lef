# LEF abstract of inv_1, written by urlac.layout.lef from the drawn shapes; rebuild it with make cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_1 0 0 ;
  SIZE 1.44 BY 6.72 ;
  SYMMETRY X Y ;
  SITE urlac_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9375 ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 4.025 0.61 4.375 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8025 ;
    PORT
      LAYER Metal1 ;
        RECT 1.005 3.035 1.165 6.285 ;
        RECT 0.83 3.185 1.005 3.535 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 5.005 0.335 6.5 ;
        RECT 0 6.5 1.44 6.94 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.69 1.44 0.99 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.175 0.22 0.335 3.635 ;
    END
  END VSS
END inv_1

END LIBRARY
