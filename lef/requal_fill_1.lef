VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO requal_fill_1
  CLASS CORE SPACER ;
  FOREIGN requal_fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 25.200 ;
  SYMMETRY X Y ;
  SITE requal_site ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 24.000 0.480 25.200 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 0.480 1.200 ;
    END
  END VEE
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.700 0.480 3.300 ;
    END
  END VBN
END requal_fill_1
END LIBRARY

