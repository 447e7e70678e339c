VERSION 5.7 ;

MACRO count_cases
  CLASS CORE ;
  SIZE 2.88 BY 3.78 ;
  SITE CoreSite ;
  PIN SHARED
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695 0.585 0.985 ;
        RECT 0.375 0.675 0.585 1.005 ;
    END
  END SHARED
  PIN SPLIT
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 0.695 1.065 0.985 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.535 1.065 1.825 ;
    END
  END SPLIT
  PIN HALVES
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 0.695 1.44 1.405 ;
        RECT 1.44 0.695 1.545 1.405 ;
    END
  END HALVES
  PIN REVERSED
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.025 1.405 1.815 0.695 ;
    END
  END REVERSED
  PIN BARE
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 0.695 2.505 0.985 ;
    END
  END BARE
END count_cases

END LIBRARY
