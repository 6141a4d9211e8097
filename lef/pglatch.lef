# LEF abstract of pglatch, written by urlac.layout.lef from the drawn shapes; rebuild it with make cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pglatch
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pglatch 0 0 ;
  SIZE 7.68 BY 6.72 ;
  SYMMETRY X Y ;
  SITE urlac_hv ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.075 2.375 4.745 2.535 ;
        RECT 4.745 2.375 4.905 4.025 ;
        RECT 3.075 2.535 3.235 3.54 ;
        RECT 4.67 4.025 4.93 4.375 ;
        RECT 4.745 4.375 4.905 6.02 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.3275 ;
    PORT
      LAYER Metal1 ;
        RECT 1.79 1.505 2.05 1.855 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3360 ;
    PORT
      LAYER Metal1 ;
        RECT 6.905 3.43 7.065 5.38 ;
        RECT 7.065 4.025 7.33 4.375 ;
    END
  END Q
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.345 4.97 2.505 6.5 ;
        RECT 1.005 5.005 1.165 6.5 ;
        RECT 5.625 5.12 5.785 6.5 ;
        RECT 0 6.5 7.68 6.94 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.69 7.68 0.99 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 1.005 0.22 1.165 3.635 ;
        RECT 5.625 0.22 5.785 3.69 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.125 1.12 0.385 1.28 ;
      RECT 0.175 1.28 0.335 6.285 ;
      RECT 1.835 2.035 5.42 2.195 ;
      RECT 1.835 2.195 1.995 6.285 ;
      RECT 3.935 3.28 4.095 6.02 ;
      RECT 2.175 3.87 3.935 4.03 ;
      RECT 1.995 4.63 2.945 4.79 ;
  END
END pglatch

END LIBRARY
