VERSION 5.7 ;

SITE FLSLDoubleSite
  CLASS CORE ;
  SYMMETRY Y ;
END FLSLDoubleSite

END LIBRARY
