# LEF abstract of lcbso_4, written by urlac.layout.lef from the drawn shapes; rebuild it with make cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lcbso_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lcbso_4 0 0 ;
  SIZE 28.8 BY 6.72 ;
  SYMMETRY X Y ;
  SITE urlac_hv ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 23.1788 ;
    PORT
      LAYER Metal1 ;
        RECT 23.39 1.505 23.65 1.855 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 9.5800 ;
    PORT
      LAYER Metal1 ;
        RECT 8.345 2.27 8.505 3.87 ;
        RECT 10.005 2.27 10.165 3.87 ;
        RECT 11.665 2.27 11.825 3.87 ;
        RECT 13.325 2.27 13.485 3.87 ;
        RECT 14.985 2.27 15.145 3.87 ;
        RECT 16.645 2.27 16.805 3.87 ;
        RECT 18.305 2.27 18.465 3.87 ;
        RECT 19.965 2.27 20.125 3.87 ;
        RECT 21.625 2.27 21.785 3.87 ;
        RECT 23.285 2.27 23.445 3.87 ;
        RECT 24.945 2.27 25.105 3.87 ;
        RECT 26.605 2.27 26.765 3.87 ;
        RECT 28.265 2.27 28.425 4.03 ;
        RECT 8.345 3.87 28.265 4.03 ;
        RECT 8.345 4.03 8.505 6.285 ;
        RECT 10.005 4.03 10.165 6.285 ;
        RECT 11.665 4.03 11.825 6.285 ;
        RECT 20.51 4.03 20.77 4.375 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.07 4.97 1.23 6.5 ;
        RECT 3.835 4.97 3.995 6.5 ;
        RECT 7.005 5.005 7.165 6.5 ;
        RECT 9.175 5.005 9.335 6.5 ;
        RECT 10.835 5.005 10.995 6.5 ;
        RECT 0 6.5 28.8 6.94 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 0.46 0.75 0.695 ;
        RECT 7.93 0.495 8.09 0.695 ;
        RECT 9.59 0.495 9.75 0.695 ;
        RECT 11.25 0.495 11.41 0.695 ;
        RECT 12.91 0.495 13.07 0.695 ;
        RECT 14.57 0.495 14.73 0.695 ;
        RECT 16.23 0.495 16.39 0.695 ;
        RECT 17.89 0.495 18.05 0.695 ;
        RECT 19.55 0.495 19.71 0.695 ;
        RECT 21.21 0.495 21.37 0.695 ;
        RECT 0.565 0.695 0.775 0.985 ;
        RECT 7.905 0.695 8.115 0.985 ;
        RECT 9.565 0.695 9.775 0.985 ;
        RECT 11.225 0.695 11.435 0.985 ;
        RECT 12.885 0.695 13.095 0.985 ;
        RECT 14.545 0.695 14.755 0.985 ;
        RECT 16.205 0.695 16.415 0.985 ;
        RECT 17.865 0.695 18.075 0.985 ;
        RECT 19.525 0.695 19.735 0.985 ;
        RECT 21.185 0.695 21.395 0.985 ;
      LAYER Metal2 ;
        RECT 0 0.69 28.8 0.99 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 28.8 0.22 ;
        RECT 1.005 0.22 1.165 3.55 ;
        RECT 2.665 0.22 2.825 3.55 ;
        RECT 4.835 0.22 4.995 3.665 ;
        RECT 6.175 0.22 6.335 3.545 ;
        RECT 7.515 0.22 7.675 3.55 ;
        RECT 9.175 0.22 9.335 3.55 ;
        RECT 10.835 0.22 10.995 3.55 ;
        RECT 12.495 0.22 12.655 3.55 ;
        RECT 14.155 0.22 14.315 3.55 ;
        RECT 15.815 0.22 15.975 3.55 ;
        RECT 17.475 0.22 17.635 3.55 ;
        RECT 19.135 0.22 19.295 3.55 ;
        RECT 20.795 0.22 20.955 3.55 ;
        RECT 22.455 0.22 22.615 3.55 ;
        RECT 24.115 0.22 24.275 3.55 ;
        RECT 25.775 0.22 25.935 3.55 ;
        RECT 27.435 0.22 27.595 3.55 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 8.76 0.495 8.92 1.205 ;
      RECT 10.42 0.495 10.58 1.205 ;
      RECT 12.08 0.495 12.24 1.205 ;
      RECT 13.74 0.495 13.9 1.205 ;
      RECT 15.4 0.495 15.56 1.205 ;
      RECT 17.06 0.495 17.22 1.205 ;
      RECT 18.72 0.495 18.88 1.205 ;
      RECT 20.38 0.495 20.54 1.205 ;
      RECT 0.565 1.205 0.775 1.35 ;
      RECT 6.98 1.205 7.19 1.495 ;
      RECT 8.735 1.205 8.945 1.495 ;
      RECT 10.395 1.205 10.605 1.495 ;
      RECT 12.055 1.205 12.265 1.495 ;
      RECT 13.715 1.205 13.925 1.495 ;
      RECT 15.375 1.205 15.585 1.495 ;
      RECT 17.035 1.205 17.245 1.495 ;
      RECT 18.695 1.205 18.905 1.495 ;
      RECT 20.355 1.205 20.565 1.495 ;
      RECT 0.54 1.35 0.8 1.76 ;
      RECT 7.005 1.495 7.165 3.545 ;
      RECT 0.175 2.27 0.335 3.87 ;
      RECT 1.835 2.27 1.995 3.87 ;
      RECT 3.495 2.27 3.655 4.03 ;
      RECT 4.005 2.725 4.165 3.87 ;
      RECT 5.665 2.725 5.825 5.23 ;
      RECT 0.175 3.87 0.335 5.23 ;
      RECT 0.335 3.87 3.495 4.03 ;
      RECT 4.005 3.87 5.665 4.03 ;
      RECT 0.57 4.21 5.665 4.37 ;
      RECT 0.335 4.55 4.96 4.71 ;
    LAYER Metal2 ;
      RECT 0.525 1.25 20.605 1.45 ;
  END
END lcbso_4

END LIBRARY
