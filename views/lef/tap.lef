# Written by avid cell; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tap
  CLASS CORE WELLTAP ;
  FOREIGN tap ;
  ORIGIN 0 0 ;
  SIZE 2.4 BY 4.07 ;
  SYMMETRY X Y ;
  SITE avid_hv ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0 -0.105 2.4 0.105 ;
        RECT 0.56 0 1.84 1.33 ;
      LAYER met1 ;
        RECT 0 -0.24 2.4 0.24 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.155 -0.085 0.325 0.085 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.155 3.985 0.325 4.155 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0 3.965 2.4 4.175 ;
        RECT 0.375 2.29 2.025 4.07 ;
      LAYER met1 ;
        RECT 0 3.83 2.4 4.31 ;
    END
  END VPWR
END tap

END LIBRARY
