VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO egret_inv_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN egret_inv_x4 0 0 ;
  SIZE 2.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.535 2.505 1.835 ;
        RECT 2.33 1 2.59 1.16 ;
        RECT 2.355 1.08 2.565 1.685 ;
        RECT 2.355 1.535 2.565 1.835 ;
        RECT 2.4 1.535 2.46 1.835 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.8 0.66 1.06 0.82 ;
        RECT 0.8 0.74 1.06 1.08 ;
        RECT 0.8 1 1.06 1.16 ;
        RECT 0.8 2.285 1.06 2.445 ;
        RECT 0.8 2.365 1.06 2.705 ;
        RECT 0.8 2.625 1.06 2.785 ;
        RECT 0.8 2.705 1.06 3.045 ;
        RECT 0.8 2.965 1.06 3.125 ;
        RECT 0.825 1.08 1.035 1.685 ;
        RECT 0.825 1.535 1.035 1.835 ;
        RECT 0.825 1.685 1.035 2.365 ;
        RECT 0.855 1.535 1.065 1.835 ;
        RECT 0.93 1.535 0.96 1.835 ;
        RECT 0.96 1.535 1.185 1.835 ;
        RECT 1.08 1.535 1.29 1.835 ;
        RECT 1.185 1.535 1.44 1.835 ;
        RECT 1.335 1.535 1.545 1.835 ;
        RECT 1.44 1.535 1.695 1.835 ;
        RECT 1.59 1.535 1.8 1.835 ;
        RECT 1.695 1.535 1.92 1.835 ;
        RECT 1.815 1.535 2.025 1.835 ;
        RECT 1.82 0.66 2.08 0.82 ;
        RECT 1.82 0.74 2.08 1.08 ;
        RECT 1.82 1 2.08 1.16 ;
        RECT 1.82 2.285 2.08 2.445 ;
        RECT 1.82 2.365 2.08 2.705 ;
        RECT 1.82 2.625 2.08 2.785 ;
        RECT 1.82 2.705 2.08 3.045 ;
        RECT 1.82 2.965 2.08 3.125 ;
        RECT 1.845 1.08 2.055 1.685 ;
        RECT 1.845 1.535 2.055 1.835 ;
        RECT 1.845 1.685 2.055 2.365 ;
        RECT 1.92 1.535 1.95 1.835 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.88 4 ;
        RECT 0.29 2.285 0.55 2.445 ;
        RECT 0.29 2.365 0.55 2.705 ;
        RECT 0.29 2.625 0.55 2.785 ;
        RECT 0.29 2.705 0.55 3.045 ;
        RECT 0.29 2.965 0.55 3.125 ;
        RECT 0.29 3.045 0.55 3.78 ;
        RECT 1.31 2.285 1.57 2.445 ;
        RECT 1.31 2.365 1.57 2.705 ;
        RECT 1.31 2.625 1.57 2.785 ;
        RECT 1.31 2.705 1.57 3.045 ;
        RECT 1.31 2.965 1.57 3.125 ;
        RECT 1.31 3.045 1.57 3.78 ;
        RECT 2.33 2.285 2.59 2.445 ;
        RECT 2.33 2.365 2.59 2.705 ;
        RECT 2.33 2.625 2.59 2.785 ;
        RECT 2.33 2.705 2.59 3.045 ;
        RECT 2.33 2.965 2.59 3.125 ;
        RECT 2.33 3.045 2.59 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.29 0 0.55 0.74 ;
        RECT 0.29 0.66 0.55 0.82 ;
        RECT 0.29 0.74 0.55 1.08 ;
        RECT 0.29 1 0.55 1.16 ;
        RECT 1.31 0 1.57 0.74 ;
        RECT 1.31 0.66 1.57 0.82 ;
        RECT 1.31 0.74 1.57 1.08 ;
        RECT 1.31 1 1.57 1.16 ;
        RECT 2.33 0 2.59 0.74 ;
        RECT 2.33 0.66 2.59 0.82 ;
    END
  END VSS
END egret_inv_x4

END LIBRARY
