# LEF abstract of wplatch with its SIZE line taken out
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wplatch
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN wplatch 0 0 ;
  SYMMETRY X Y ;
  SITE urlac_hv ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.7200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 1.505 1.09 1.855 ;
        RECT 5.32 1.535 5.53 1.825 ;
        RECT 0.54 1.6 0.83 1.76 ;
        RECT 5.345 1.825 5.505 3.55 ;
      LAYER Metal2 ;
        RECT 0.86 1.535 5.525 1.825 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.1600 ;
    PORT
      LAYER Metal1 ;
        RECT 6.11 1.505 6.37 1.855 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3360 ;
    PORT
      LAYER Metal1 ;
        RECT 7.965 3.43 8.125 5.38 ;
        RECT 8.125 4.025 8.29 4.375 ;
    END
  END Q
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 3.175 4.97 3.335 6.5 ;
        RECT 6.685 5.12 6.845 6.5 ;
        RECT 0 6.5 8.64 6.94 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0 0.69 8.64 0.99 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.64 0.22 ;
        RECT 0.175 0.22 0.335 3.55 ;
        RECT 3.175 0.22 3.335 3.61 ;
        RECT 6.685 0.22 6.845 3.69 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.005 2.27 1.165 3.55 ;
      RECT 1.835 2.27 1.995 3.73 ;
      RECT 4.515 2.27 4.675 3.73 ;
      RECT 6.175 2.27 6.335 3.89 ;
      RECT 2.345 3.01 2.505 3.89 ;
      RECT 4.005 3.01 4.165 3.73 ;
      RECT 0.795 3.73 0.955 5.68 ;
      RECT 0.955 3.73 2.345 3.89 ;
      RECT 4.005 3.73 6.175 3.89 ;
      RECT 4.005 3.89 4.165 4.28 ;
      RECT 5.555 3.89 5.715 5.23 ;
      RECT 2.71 4.12 4.005 4.28 ;
      RECT 0.745 5.68 1.005 5.84 ;
  END
END wplatch

END LIBRARY
