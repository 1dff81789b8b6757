VERSION 5.7 ;
MACRO requal_div2_2
  CLASS CORE ;
  SIZE 96.0 BY 25.200 ;
END requal_div2_2
END LIBRARY
