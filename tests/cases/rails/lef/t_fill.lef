VERSION 5.7 ;
MACRO t_fill
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.000 BY 25.200 ;
  SITE requal_site ;
END t_fill
END LIBRARY
