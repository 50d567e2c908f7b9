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
        RECT 0.495 1.255 1.065 1.86 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.415 1.25 1.985 1.86 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.395 1.19 2.965 1.685 ;
    END
  END B1
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0 -0.105 3.84 0.105 ;
        RECT 1.835 0 2.205 1.06 ;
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
        RECT 0.98 2.055 1.35 4.07 ;
      LAYER met1 ;
        RECT 0 3.83 3.84 4.31 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.25 0.295 0.62 1.065 ;
        RECT 0.14 0.82 0.73 1.03 ;
        RECT 3.215 0.295 3.585 2.135 ;
        RECT 3.295 0.63 3.505 1.22 ;
        RECT 3.015 1.93 3.385 3.775 ;
      LAYER met1 ;
        RECT 0.08 0.79 0.79 1.06 ;
        RECT 3.265 0.57 3.535 1.28 ;
        RECT 0.365 0.855 3.47 0.995 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.16 2.05 0.53 3.775 ;
      RECT 0.24 2.11 0.45 2.7 ;
      RECT 1.82 2.05 2.19 3.775 ;
      RECT 1.9 2.11 2.11 2.7 ;
    LAYER met1 ;
      RECT 0.21 2.05 0.48 2.76 ;
      RECT 1.87 2.05 2.14 2.76 ;
      RECT 0.275 2.335 3.27 2.475 ;
  END
END aoi21_1

END LIBRARY
