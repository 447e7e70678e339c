VERSION 5.7 ;

MACRO flsl_inv_1
  CLASS CORE ;
  SIZE 2.4 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        POLYGON 0.375 0.695 0.585 0.695 0.585 1.405 0.375 1.405 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    NETEXPR "A_N A_N!" ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.575 1.585 1.785 ;
    END
  END A_N
END flsl_inv_1

END LIBRARY
