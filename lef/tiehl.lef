# LEF abstract of tiehl, written by urlac.layout.lef from the drawn shapes; rebuild it with make cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tiehl
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tiehl 0 0 ;
  SIZE 2.4 BY 6.72 ;
  SYMMETRY X Y ;
  SITE urlac_hv ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2737 ;
    PORT
      LAYER Metal1 ;
        RECT 1.835 5.025 1.995 5.285 ;
        RECT 1.79 5.285 2.05 5.635 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2550 ;
    PORT
      LAYER Metal1 ;
        RECT 1.005 3.035 1.165 4.12 ;
        RECT 0.83 3.185 1.005 3.535 ;
        RECT 1.005 4.12 1.63 4.28 ;
    END
  END LO
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.005 5.025 1.165 6.5 ;
        RECT 0 6.5 2.4 6.94 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.69 2.4 0.99 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0.175 0.22 0.335 3.635 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 4.12 0.8 4.28 ;
      RECT 0.175 4.28 0.335 5.625 ;
  END
END tiehl

END LIBRARY
