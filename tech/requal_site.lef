VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE requal_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 25.2 ;
END requal_site

END LIBRARY
