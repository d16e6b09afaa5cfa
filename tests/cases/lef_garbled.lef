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
        RECT 4 19 5 ;
    END
  END VREF
  OBS
    LAYER Metal4 ;
