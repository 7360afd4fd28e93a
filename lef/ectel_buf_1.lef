VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ectel_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ectel_buf_1 0 0 ;
  SIZE 7.2 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ectel_2row ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.24 0.69 4.4 1.72 ;
        RECT 4.19 1.72 4.45 2.42 ;
        RECT 4.24 2.42 4.4 2.92 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.24 4.64 4.4 5.14 ;
        RECT 4.19 5.14 4.45 5.84 ;
        RECT 4.24 5.84 4.4 6.87 ;
    END
  END Y_N
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.76 2.6 2.02 3.02 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.76 4.54 2.02 4.96 ;
    END
  END A_N
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.27 1.86 1.53 2.28 ;
    END
  END CK
  PIN VPW
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.655 2.645 4.945 2.935 ;
        RECT 4.7 2.935 4.9 4.625 ;
        RECT 4.655 4.625 4.945 4.915 ;
    END
  END VPW
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
        RECT 2.71 0.22 2.87 1.55 ;
        RECT 3.73 0.22 3.89 1.63 ;
        RECT 3.73 5.93 3.89 7.34 ;
        RECT 2.71 6.01 2.87 7.34 ;
        RECT 0 7.34 7.2 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.2 2.66 2.36 3.56 ;
        RECT 3.73 2.66 3.89 4.9 ;
        RECT 0 3.56 3.73 4 ;
        RECT 3.89 3.56 7.2 4 ;
        RECT 2.2 4 2.36 4.9 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.22 1 3.38 1.97 ;
      RECT 2.2 1.29 2.36 2.25 ;
      RECT 3.68 1.94 3.94 2.2 ;
      RECT 3.22 1.97 3.68 2.17 ;
      RECT 2.36 2.05 2.87 2.25 ;
      RECT 3.22 2.17 3.38 2.92 ;
      RECT 2.71 2.25 2.87 2.92 ;
      RECT 4.77 2.49 4.93 3.09 ;
      RECT 4.655 2.645 4.77 2.935 ;
      RECT 4.93 2.645 4.945 2.935 ;
      RECT 4.77 4.47 4.93 5.07 ;
      RECT 4.655 4.625 4.77 4.915 ;
      RECT 4.93 4.625 4.945 4.915 ;
      RECT 2.71 4.64 2.87 5.31 ;
      RECT 3.22 4.64 3.38 5.39 ;
      RECT 2.2 5.31 2.36 6.27 ;
      RECT 2.36 5.31 2.87 5.51 ;
      RECT 3.68 5.36 3.94 5.62 ;
      RECT 3.22 5.39 3.68 5.59 ;
      RECT 3.22 5.59 3.38 6.56 ;
  END
END ectel_buf_1

END LIBRARY
