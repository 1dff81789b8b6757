VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO requal_fill_8
  CLASS CORE SPACER ;
  FOREIGN requal_fill_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 25.200 ;
  SYMMETRY X Y ;
  SITE requal_site ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 24.000 3.840 25.200 ;
    END
  END VCC
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 3.840 1.200 ;
    END
  END VEE
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 2.700 3.840 3.300 ;
    END
  END VBN
END requal_fill_8
END LIBRARY

