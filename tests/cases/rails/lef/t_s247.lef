VERSION 5.7 ;
MACRO t_s247
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.000 BY 25.200 ;
  SITE requal_site ;
END t_s247
END LIBRARY
