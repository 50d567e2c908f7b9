# Written by avid cell; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO aoi21_1
  CLASS CORE ;
  FOREIGN aoi21_1 ;
  ORIGIN 0 0 ;
  SIZE 3.84 BY 4.07 ;
  SYMMETRY X Y ;
  SITE avid_hv ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.975 0.295 2.545 1.685 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.015 1.315 3.585 1.86 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.255 1.315 0.825 1.77 ;
    END
  END B1
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0 -0.105 3.84 0.105 ;
        RECT 0.17 0 0.54 1.06 ;
        RECT 3.3 0 3.67 1.06 ;
      LAYER met1 ;
        RECT 0 -0.24 3.84 0.24 ;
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
        RECT 0 3.965 3.84 4.175 ;
        RECT 1.67 2.055 2.04 4.07 ;
        RECT 3.31 2.055 3.68 4.07 ;
      LAYER met1 ;
        RECT 0 3.83 3.84 4.31 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.015 0.295 1.385 1.86 ;
        RECT 1.06 1.69 1.43 3.775 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.16 2.055 0.53 3.775 ;
      RECT 0.24 2.11 0.45 2.7 ;
      RECT 2.49 2.05 2.86 3.775 ;
      RECT 2.57 2.11 2.78 2.7 ;
    LAYER met1 ;
      RECT 0.21 2.05 0.48 2.76 ;
      RECT 2.54 2.05 2.81 2.76 ;
      RECT 0.08 2.335 3.63 2.475 ;
  END
END aoi21_1

END LIBRARY
