VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nair_core
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN nair_core 0 0 ;
  SIZE 10 BY 20 ;
  SYMMETRY X Y ;
  PIN VREF
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 4 19 5 20 ;
    END
  END VREF
  OBS
    LAYER Metal4 ;
      RECT 0 0 10 19 ;
      RECT 0 19 4 20 ;
      RECT 5 19 10 20 ;
    LAYER TopMetal1 ;
      RECT 0 0 10 20 ;
    LAYER TopMetal2 ;
      RECT 0 0 10 17 ;
      RECT 2 17 10 20 ;
  END
END nair_core

END LIBRARY
