# Site and outlines of the avid_hv cells that test_block_figures.py places
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE avid_hv
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 4.07 ;
END avid_hv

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
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
END inv_1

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
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
END nand2_1

END LIBRARY
