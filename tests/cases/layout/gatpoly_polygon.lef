VERSION 5.7 ;
MACRO flsl_inv_1
  CLASS CORE ;
  FOREIGN flsl_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 2.835 1.105 3.045 ;
      LAYER GatPoly ;
        POLYGON 0.480 0.875 0.610 0.875 0.610 3.560 0.480 3.560 ;
    END
  END A
END flsl_inv_1
END LIBRARY
