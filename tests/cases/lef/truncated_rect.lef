VERSION 5.7 ;

MACRO flsl_inv_1
  CLASS CORE ;
  SIZE 2.4 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695
