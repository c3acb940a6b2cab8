# two sites, one row
VERSION 5.7 ;
MACRO good
  CLASS CORE ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE zeox_hv ;
END good
END LIBRARY
