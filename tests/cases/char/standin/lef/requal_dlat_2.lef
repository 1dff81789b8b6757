VERSION 5.7 ;
MACRO requal_dlat_2
  CLASS CORE ;
  SIZE 48.0 BY 25.200 ;
END requal_dlat_2
END LIBRARY
