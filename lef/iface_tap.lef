VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iface_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN iface_tap 0 0 ;
  SIZE 1.44 BY 11.34 ;
  SYMMETRY X Y ;
  SITE iface_site ;
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 6.5 1.44 6.94 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 11.12 1.44 11.56 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
    END
  END VSS
END iface_tap

END LIBRARY
