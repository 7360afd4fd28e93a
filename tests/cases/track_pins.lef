VERSION 5.7 ;
MACRO probe
  SIZE 1.92 BY 7.56 ;
  PIN ON
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.48 0.42 0.955 0.83 ;
    END
  END ON
  PIN OFF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.485 0.425 0.955 0.835 ;
    END
  END OFF
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.1 -0.22 0.2 0.22 ;
    END
  END VDD
END probe
