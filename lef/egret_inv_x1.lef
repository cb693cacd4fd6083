VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO egret_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN egret_inv_x1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1 0.595 1.16 ;
        RECT 0.36 1.08 0.57 1.685 ;
        RECT 0.36 1.535 0.57 1.835 ;
        RECT 0.375 1.535 0.585 1.835 ;
        RECT 0.465 1.535 0.48 1.835 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.845 0.66 1.105 0.82 ;
        RECT 0.845 0.74 1.105 1.08 ;
        RECT 0.845 1 1.105 1.16 ;
        RECT 0.845 2.285 1.105 2.445 ;
        RECT 0.845 2.365 1.105 2.705 ;
        RECT 0.845 2.625 1.105 2.785 ;
        RECT 0.845 2.705 1.105 3.045 ;
        RECT 0.845 2.965 1.105 3.125 ;
        RECT 0.855 1.535 1.065 1.835 ;
        RECT 0.87 1.08 1.08 1.685 ;
        RECT 0.87 1.535 1.08 1.835 ;
        RECT 0.87 1.685 1.08 2.365 ;
        RECT 0.96 1.535 0.975 1.835 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
        RECT 0.335 2.285 0.595 2.445 ;
        RECT 0.335 2.365 0.595 2.705 ;
        RECT 0.335 2.625 0.595 2.785 ;
        RECT 0.335 2.705 0.595 3.045 ;
        RECT 0.335 2.965 0.595 3.125 ;
        RECT 0.335 3.045 0.595 3.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.335 0 0.595 0.74 ;
        RECT 0.335 0.66 0.595 0.82 ;
    END
  END VSS
END egret_inv_x1

END LIBRARY
