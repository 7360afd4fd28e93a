VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ectel_tapiso_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ectel_tapiso_1 0 0 ;
  SIZE 7.68 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ectel_2row ;
  PIN VPW
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 5.135 2.755 5.425 3.045 ;
        RECT 5.18 3.045 5.38 4.515 ;
        RECT 5.135 4.515 5.425 4.805 ;
    END
  END VPW
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
        RECT 1.75 0.22 2.01 2.27 ;
        RECT 1.75 5.29 2.01 7.34 ;
        RECT 0 7.34 7.68 7.78 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.2 1.77 5.32 1.97 ;
      RECT 5.32 1.77 5.48 3.2 ;
      RECT 2.2 1.97 2.36 3.03 ;
      RECT 3.48 1.97 3.64 3.03 ;
      RECT 4.76 1.97 4.92 3.03 ;
      RECT 5.135 2.755 5.32 3.045 ;
      RECT 5.32 4.36 5.48 5.79 ;
      RECT 5.135 4.515 5.32 4.805 ;
      RECT 2.2 4.53 2.36 5.59 ;
      RECT 3.48 4.53 3.64 5.59 ;
      RECT 4.76 4.53 4.92 5.59 ;
      RECT 2.2 5.59 5.32 5.79 ;
  END
END ectel_tapiso_1

END LIBRARY
