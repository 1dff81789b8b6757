VERSION 5.7 ;
MACRO requal_fill_8
  CLASS CORE ;
  SIZE 3.84 BY 25.200 ;
END requal_fill_8
END LIBRARY
