VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO iface_lsup_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN iface_lsup_1 0 0 ;
  SIZE 9.6 BY 11.34 ;
  SYMMETRY X Y ;
  SITE iface_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.065 2.865 5.495 3.075 ;
        RECT 5.065 9.095 5.495 9.305 ;
      LAYER Metal2 ;
        RECT 5.18 2.825 5.38 9.345 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.6 2.3 1.76 3.28 ;
        RECT 0.815 3.255 1.105 3.28 ;
        RECT 0.815 3.28 1.105 3.465 ;
        RECT 1.105 3.28 1.76 3.44 ;
        RECT 0.88 3.465 1.04 3.67 ;
        RECT 0.88 3.67 1.71 3.83 ;
        RECT 1.55 3.83 1.71 5.02 ;
      LAYER Metal2 ;
        RECT 0.86 3.215 1.06 10.4 ;
    END
  END X
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.77 4.42 0.93 6.5 ;
        RECT 2.7 4.42 2.86 6.5 ;
        RECT 6.81 4.42 6.97 6.5 ;
        RECT 0 6.5 9.6 6.94 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 6.67 9.51 6.83 11.12 ;
        RECT 0 11.12 9.6 11.56 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
        RECT 0.77 0.22 0.93 2.75 ;
        RECT 2.7 0.22 2.86 2.75 ;
        RECT 4.36 0.22 4.52 2.75 ;
        RECT 6.81 0.22 6.97 2.75 ;
        RECT 8.47 0.22 8.63 2.75 ;
        RECT 6.67 8.29 6.83 8.445 ;
        RECT 6.645 8.445 6.855 8.735 ;
        RECT 6.67 8.735 6.83 8.89 ;
      LAYER Metal2 ;
        RECT 6.65 -0.145 6.85 8.735 ;
    END
  END VSS
  PIN VNWH
    DIRECTION INOUT ;
    USE POWER ;
  END VNWH
  PIN VNWL
    DIRECTION INOUT ;
    USE POWER ;
  END VNWL
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
  END VSUB
  OBS
    LAYER Metal1 ;
      RECT 3.53 1.25 3.69 3.44 ;
      RECT 7.64 1.5 7.8 3.67 ;
      RECT 6.025 2.865 6.455 3.075 ;
      RECT 2.1 2.89 2.36 3.05 ;
      RECT 2.15 3.05 2.31 3.28 ;
      RECT 5.615 3.255 5.905 3.28 ;
      RECT 2.15 3.28 2.31 3.83 ;
      RECT 2.31 3.28 3.53 3.44 ;
      RECT 5.615 3.28 7.64 3.44 ;
      RECT 5.615 3.44 5.905 3.465 ;
      RECT 2.31 3.67 6.26 3.83 ;
      RECT 6.26 3.67 6.42 4.12 ;
      RECT 7.64 3.67 7.95 3.83 ;
      RECT 2.15 3.83 2.31 4.12 ;
      RECT 3.48 3.83 3.64 4.77 ;
      RECT 7.79 3.83 7.95 4.72 ;
      RECT 5.545 4.095 5.975 4.305 ;
      RECT 2.1 4.12 2.36 4.28 ;
      RECT 6.21 4.12 6.47 4.28 ;
      RECT 6.16 8.29 6.32 9.055 ;
      RECT 6.135 9.055 6.345 9.345 ;
      RECT 6.16 9.345 6.32 10.51 ;
    LAYER Metal2 ;
      RECT 6.14 2.825 6.34 9.345 ;
      RECT 5.66 3.215 5.86 4.345 ;
  END
END iface_lsup_1

END LIBRARY
