# Written by avid cell; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_1
  CLASS CORE ;
  FOREIGN inv_1 ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 4.07 ;
  SYMMETRY X Y ;
  SITE avid_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.815 1.315 1.385 1.77 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0 -0.105 1.92 0.105 ;
        RECT 1.38 0 1.75 1.06 ;
      LAYER met1 ;
        RECT 0 -0.24 1.92 0.24 ;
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
        RECT 0 3.965 1.92 4.175 ;
        RECT 1.38 2.055 1.75 4.07 ;
      LAYER met1 ;
        RECT 0 3.83 1.92 4.31 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.255 0.49 0.625 2.13 ;
        RECT 0.455 1.96 0.825 3.345 ;
    END
  END Y
END inv_1

END LIBRARY
