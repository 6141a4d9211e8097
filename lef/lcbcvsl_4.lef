# LEF abstract of lcbcvsl_4, written by urlac.layout.lef from the drawn shapes; rebuild it with make cells
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO lcbcvsl_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN lcbcvsl_4 0 0 ;
  SIZE 15.36 BY 6.72 ;
  SYMMETRY X Y ;
  SITE urlac_hv ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 8.5155 ;
    PORT
      LAYER Metal1 ;
        RECT 14.27 1.12 14.53 1.855 ;
    END
  END CLK
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.7480 ;
    PORT
      LAYER Metal1 ;
        RECT 13.965 2.27 14.125 6.285 ;
        RECT 12.405 3.87 13.965 4.025 ;
        RECT 12.35 4.025 13.965 4.03 ;
        RECT 12.35 4.03 12.61 4.375 ;
        RECT 12.405 4.375 12.565 6.285 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 9.355 4.97 9.515 6.5 ;
        RECT 10.88 5.005 11.04 6.5 ;
        RECT 11.625 5.005 11.785 6.5 ;
        RECT 13.185 5.005 13.345 6.5 ;
        RECT 14.745 5.005 14.905 6.5 ;
        RECT 0.955 5.06 1.115 6.5 ;
        RECT 0 6.5 15.36 6.94 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 0.46 0.75 0.695 ;
        RECT 1.185 0.495 1.345 0.695 ;
        RECT 2.745 0.495 2.905 0.695 ;
        RECT 4.305 0.495 4.465 0.695 ;
        RECT 5.865 0.495 6.025 0.695 ;
        RECT 7.425 0.495 7.585 0.695 ;
        RECT 8.985 0.495 9.145 0.695 ;
        RECT 10.545 0.495 10.705 0.695 ;
        RECT 12.105 0.495 12.265 0.695 ;
        RECT 13.665 0.495 13.825 0.695 ;
        RECT 0.565 0.695 0.775 0.985 ;
        RECT 1.16 0.695 1.37 0.985 ;
        RECT 2.72 0.695 2.93 0.985 ;
        RECT 4.28 0.695 4.49 0.985 ;
        RECT 5.84 0.695 6.05 0.985 ;
        RECT 7.4 0.695 7.61 0.985 ;
        RECT 8.96 0.695 9.17 0.985 ;
        RECT 10.52 0.695 10.73 0.985 ;
        RECT 12.08 0.695 12.29 0.985 ;
        RECT 13.64 0.695 13.85 0.985 ;
      LAYER Metal2 ;
        RECT 0 0.69 15.36 0.99 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.36 0.22 ;
        RECT 1.575 0.22 1.735 1.93 ;
        RECT 2.355 0.22 2.515 1.93 ;
        RECT 3.135 0.22 3.295 1.93 ;
        RECT 3.915 0.22 4.075 1.93 ;
        RECT 4.695 0.22 4.855 1.93 ;
        RECT 5.475 0.22 5.635 1.93 ;
        RECT 6.255 0.22 6.415 1.93 ;
        RECT 7.035 0.22 7.195 1.93 ;
        RECT 7.815 0.22 7.975 1.93 ;
        RECT 8.595 0.22 8.755 1.93 ;
        RECT 9.375 0.22 9.535 1.93 ;
        RECT 10.155 0.22 10.315 1.93 ;
        RECT 10.935 0.22 11.095 1.93 ;
        RECT 11.715 0.22 11.875 1.93 ;
        RECT 12.495 0.22 12.655 1.93 ;
        RECT 14.795 0.22 14.955 3.55 ;
        RECT 1.005 1.93 13.135 2.09 ;
        RECT 13.135 1.93 13.295 3.575 ;
        RECT 1.005 2.09 1.165 3.57 ;
        RECT 2.665 2.09 2.825 3.57 ;
        RECT 4.325 2.09 4.485 3.57 ;
        RECT 5.985 2.09 6.145 3.67 ;
        RECT 7.645 2.09 7.805 3.67 ;
        RECT 9.305 2.09 9.465 3.67 ;
        RECT 11.475 2.09 11.635 3.575 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.965 0.495 2.125 1.205 ;
      RECT 3.525 0.495 3.685 1.205 ;
      RECT 5.085 0.495 5.245 1.205 ;
      RECT 6.645 0.495 6.805 1.205 ;
      RECT 8.205 0.495 8.365 1.205 ;
      RECT 9.765 0.495 9.925 1.205 ;
      RECT 11.325 0.495 11.485 1.205 ;
      RECT 12.885 0.495 13.045 1.205 ;
      RECT 0.565 1.205 0.775 1.35 ;
      RECT 1.94 1.205 2.15 1.495 ;
      RECT 3.5 1.205 3.71 1.495 ;
      RECT 5.06 1.205 5.27 1.495 ;
      RECT 6.62 1.205 6.83 1.495 ;
      RECT 8.18 1.205 8.39 1.495 ;
      RECT 9.74 1.205 9.95 1.495 ;
      RECT 11.3 1.205 11.51 1.495 ;
      RECT 12.86 1.205 13.07 1.495 ;
      RECT 0.54 1.35 0.8 1.76 ;
      RECT 0.175 2.29 0.335 3.87 ;
      RECT 1.835 2.29 1.995 3.87 ;
      RECT 3.495 2.29 3.655 3.87 ;
      RECT 5.155 2.29 5.315 4.03 ;
      RECT 6.815 2.39 6.975 3.87 ;
      RECT 8.475 2.39 8.635 3.87 ;
      RECT 10.135 2.39 10.295 5.23 ;
      RECT 10.645 2.635 10.805 2.96 ;
      RECT 12.305 2.635 12.465 2.96 ;
      RECT 10.62 2.96 10.83 3.25 ;
      RECT 12.28 2.96 12.49 3.25 ;
      RECT 10.645 3.25 10.805 3.575 ;
      RECT 12.305 3.25 12.465 3.575 ;
      RECT 0.175 3.87 0.335 5.32 ;
      RECT 0.335 3.87 5.155 4.03 ;
      RECT 6.815 3.87 10.135 4.03 ;
      RECT 0.515 4.21 10.135 4.37 ;
      RECT 0.335 4.55 9.955 4.71 ;
    LAYER Metal2 ;
      RECT 0.525 1.25 13.11 1.45 ;
      RECT 10.625 1.45 10.825 3.25 ;
      RECT 12.285 1.45 12.485 3.25 ;
  END
END lcbcvsl_4

END LIBRARY
