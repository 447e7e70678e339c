VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

PROPERTYDEFINITIONS
  MACRO CellKind STRING ;
END PROPERTYDEFINITIONS

MACRO flsl_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN flsl_inv_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.695 0.585 1.405 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.575 1.585 1.785 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.955 2.025 2.665 ;
      LAYER Metal2 ;
        RECT 1.815 1.955 2.025 2.665 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 2.375 1.545 3.085 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    NETEXPR "VDD VDD!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
    END
    PORT
      LAYER Metal3 ;
        RECT 0 3.56 2.4 4 ;
        RECT 0 3.56 1.2 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    NETEXPR "VSS VSS!" ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.3 2.2 0.56 3.1 ;
      RECT 0.9 0.4 1.16 1.2 ;
  END
  PROPERTY CellKind "flsl" ;
END flsl_inv_1

END LIBRARY
