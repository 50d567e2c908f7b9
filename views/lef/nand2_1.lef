# Written by avid cell; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO nand2_1
  CLASS CORE ;
  FOREIGN nand2_1 ;
  ORIGIN 0 0 ;
  SIZE 2.4 BY 4.07 ;
  SYMMETRY X Y ;
  SITE avid_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.255 1.315 0.825 1.77 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.575 1.315 2.145 1.77 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0 -0.105 2.4 0.105 ;
        RECT 1.86 0 2.23 1.06 ;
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
        RECT 0.16 2.055 0.53 4.07 ;
        RECT 1.87 2.055 2.24 4.07 ;
      LAYER met1 ;
        RECT 0 3.83 2.4 4.31 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.31 0.49 0.68 1.06 ;
        RECT 0.2 0.82 0.79 1.03 ;
        RECT 1.015 0.63 1.385 3.345 ;
        RECT 1.095 0.63 1.305 1.22 ;
      LAYER met1 ;
        RECT 0.14 0.79 0.85 1.06 ;
        RECT 1.065 0.57 1.335 1.28 ;
        RECT 0.14 0.855 1.335 0.995 ;
    END
  END Y
END nand2_1

END LIBRARY
