# zeox row site, written by hand: 0.48 um by 5.04 um, 12 Metal1 tracks
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE zeox_hv
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END zeox_hv

END LIBRARY
