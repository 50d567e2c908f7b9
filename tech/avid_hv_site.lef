VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE avid_hv
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 4.07 ;
END avid_hv

END LIBRARY
