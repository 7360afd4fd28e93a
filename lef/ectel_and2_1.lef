VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ectel_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ectel_and2_1 0 0 ;
  SIZE 7.68 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ectel_2row ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.73 0.69 3.89 2.92 ;
        RECT 3.89 1.72 3.945 2.42 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.75 0.69 4.91 2.92 ;
        RECT 4.695 1.72 4.75 2.42 ;
    END
  END Y_N
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.775 1.535 3.04 1.98 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 5.23 3.52 5.605 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 2.795 2.02 3.085 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 5.625 2.02 6.025 ;
    END
  END B_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.27 1.905 1.545 2.245 ;
    END
  END CK
  PIN VPW
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.135 2.645 5.425 2.935 ;
        RECT 5.18 2.935 5.38 4.625 ;
        RECT 5.135 4.625 5.425 4.915 ;
    END
  END VPW
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 2.71 0.22 2.87 1.17 ;
        RECT 4.24 0.22 4.4 1.63 ;
        RECT 6.51 6.01 6.67 7.34 ;
        RECT 2.71 6.35 2.87 7.34 ;
        RECT 0 7.34 7.68 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.2 2.5 2.36 3.56 ;
        RECT 4.24 2.66 4.4 3.56 ;
        RECT 0 3.56 7.68 4 ;
        RECT 2.71 4 2.87 4.68 ;
        RECT 4.75 4 4.91 4.93 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.2 0.91 2.36 2.16 ;
      RECT 3.22 0.91 3.38 2.92 ;
      RECT 3.38 1.94 3.55 2.2 ;
      RECT 2.2 2.16 2.71 2.32 ;
      RECT 2.71 2.16 2.87 2.76 ;
      RECT 5.32 2.49 5.48 3.09 ;
      RECT 5.135 2.645 5.32 2.935 ;
      RECT 5.32 4.47 5.48 5.07 ;
      RECT 5.135 4.625 5.32 4.915 ;
      RECT 2.2 4.64 2.36 4.86 ;
      RECT 3.22 4.64 3.38 5.02 ;
      RECT 3.73 4.64 3.89 6.87 ;
      RECT 4.24 4.67 4.4 5.41 ;
      RECT 2.2 4.86 3.22 5.02 ;
      RECT 2.2 5.02 2.36 6.61 ;
      RECT 6.97 5.2 7.23 5.46 ;
      RECT 4.4 5.25 6 5.41 ;
      RECT 6 5.25 6.16 6.27 ;
      RECT 7.02 5.46 7.18 6.87 ;
      RECT 3.22 6.27 3.73 6.87 ;
  END
END ectel_and2_1

END LIBRARY
