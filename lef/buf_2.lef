# LEF abstract of buf_2, written by urlac.layout.lef from the drawn shapes; rebuild it with make cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_2 0 0 ;
  SIZE 3.36 BY 6.72 ;
  SYMMETRY X Y ;
  SITE urlac_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9375 ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 2.345 0.61 2.695 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9300 ;
    PORT
      LAYER Metal1 ;
        RECT 1.835 3.035 1.995 3.185 ;
        RECT 1.79 3.185 2.05 3.535 ;
        RECT 1.835 3.535 1.995 6.285 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.005 5.005 1.165 6.5 ;
        RECT 2.665 5.005 2.825 6.5 ;
        RECT 0 6.5 3.36 6.94 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.69 3.36 0.99 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 1.005 0.22 1.165 3.635 ;
        RECT 2.665 0.22 2.825 3.635 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 3.035 0.335 6.285 ;
      RECT 0.335 4.12 1.63 4.28 ;
  END
END buf_2

END LIBRARY
