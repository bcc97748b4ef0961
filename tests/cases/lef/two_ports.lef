VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO two_ports
  CLASS BLOCK ;
  ORIGIN 0.500 0.300 ;
  FOREIGN two_ports 0.000 0.000 ;
  SIZE 3.700 BY 2.800 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 1.000 0.400 ;
    END
  END A
  PIN B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.000 0.000 2.400 1.600 ;
        RECT 2.000 1.600 3.000 2.000 ;
    END
  END B
  OBS
    LAYER Metal1 ;
      RECT 0.000 1.000 1.000 1.400 ;
  END
END two_ports

END LIBRARY
