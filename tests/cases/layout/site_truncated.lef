VERSION 5.7 ;

SITE FLSLDoubleSite
  CLASS CORE ;
  SIZE 0.48 BY 7.56 ;
