VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ectel_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ectel_xor2_1 0 0 ;
  SIZE 8.16 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ectel_2row ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.88 0.675 7.04 2.395 ;
        RECT 4.78 2.235 4.94 2.795 ;
        RECT 4.94 2.235 6.88 2.395 ;
        RECT 4.655 2.795 4.97 3.085 ;
        RECT 4.78 3.085 4.94 3.09 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.78 4.345 4.94 4.475 ;
        RECT 4.655 4.475 4.97 4.765 ;
        RECT 4.78 4.765 4.94 5.325 ;
        RECT 4.94 5.165 6.88 5.325 ;
        RECT 6.88 5.165 7.04 6.885 ;
    END
  END Y_N
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 5.315 2.065 5.655 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 5.315 3.985 5.655 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 1.955 4.06 2.33 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.32 1.28 2.48 2.33 ;
        RECT 1.775 1.535 2.32 1.825 ;
    END
  END B_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.955 0.65 2.245 ;
    END
  END CK
  PIN VPW
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.615 2.73 5.905 3.02 ;
        RECT 5.66 3.02 5.86 4.5 ;
        RECT 5.615 4.5 5.905 4.79 ;
    END
  END VPW
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 1.47 0.22 1.63 1.015 ;
        RECT 5.35 0.22 5.51 1.26 ;
        RECT 6.37 0.22 6.53 1.26 ;
        RECT 5.35 6.3 5.51 7.34 ;
        RECT 6.37 6.3 6.53 7.34 ;
        RECT 1.47 6.545 1.63 7.34 ;
        RECT 0 7.34 8.16 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.27 2.83 4.43 4.605 ;
        RECT 2.2 3.22 2.36 3.56 ;
        RECT 0 3.56 4.27 4 ;
        RECT 4.43 3.56 8.16 4 ;
        RECT 2.2 4 2.36 4.215 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 5.86 0.66 6.02 1.845 ;
      RECT 0.96 0.755 1.12 2.88 ;
      RECT 1.98 0.755 2.9 1.015 ;
      RECT 2.74 1.015 2.9 2.7 ;
      RECT 3.25 1.44 5.86 1.6 ;
      RECT 3.25 1.6 3.41 2.7 ;
      RECT 4.44 1.6 4.6 2.33 ;
      RECT 6.54 1.795 6.7 2.055 ;
      RECT 5.86 1.845 6.54 2.005 ;
      RECT 5.68 2.575 5.84 2.73 ;
      RECT 5.615 2.73 5.905 3.02 ;
      RECT 3.76 2.83 3.92 3.09 ;
      RECT 0.96 2.88 3.76 3.04 ;
      RECT 5.68 3.02 5.84 3.175 ;
      RECT 3.76 4.345 3.92 4.605 ;
      RECT 5.68 4.345 5.84 4.5 ;
      RECT 0.96 4.395 3.76 4.555 ;
      RECT 5.615 4.5 5.905 4.79 ;
      RECT 0.96 4.555 1.12 6.805 ;
      RECT 2.74 4.735 2.9 6.545 ;
      RECT 3.25 4.735 3.41 5.96 ;
      RECT 5.68 4.79 5.84 4.945 ;
      RECT 4.44 5.105 4.6 5.96 ;
      RECT 6.54 5.505 6.7 5.765 ;
      RECT 5.86 5.555 6.54 5.715 ;
      RECT 5.86 5.715 6.02 6.9 ;
      RECT 3.25 5.96 5.86 6.12 ;
      RECT 1.98 6.545 2.9 6.805 ;
  END
END ectel_xor2_1

END LIBRARY
