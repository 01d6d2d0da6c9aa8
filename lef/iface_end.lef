VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iface_end
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN iface_end 0 0 ;
  SIZE 2.88 BY 11.34 ;
  SYMMETRY X Y ;
  SITE iface_site ;
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.255 6.41 2.545 7.03 ;
        RECT 2.2 6.5 2.255 6.94 ;
        RECT 2.545 6.5 2.88 6.94 ;
        RECT 2.08 6.64 2.2 6.8 ;
      LAYER Metal2 ;
        RECT 2.2 0 2.6 11.34 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 11.12 2.88 11.56 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
    END
  END VSS
END iface_end

END LIBRARY
