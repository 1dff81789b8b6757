VERSION 5.7 ;
MACRO requal_fill_1
  CLASS CORE ;
  SIZE 0.48 BY 25.200 ;
END requal_fill_1
END LIBRARY
