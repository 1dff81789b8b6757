VERSION 5.7 ;
MACRO requal_bias
  CLASS CORE ;
  SIZE 58.0 BY 25.200 ;
END requal_bias
END LIBRARY
