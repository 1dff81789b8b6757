VERSION 5.7 ;
MACRO requal_buf_2
  CLASS CORE ;
  SIZE 30.0 BY 25.200 ;
END requal_buf_2
END LIBRARY
