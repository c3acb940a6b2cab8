# no width at all
VERSION 5.7 ;
MACRO zero_width
  CLASS CORE ;
  SIZE 0.000 BY 5.040 ;
  SYMMETRY X Y ;
  SITE zeox_hv ;
END zero_width
END LIBRARY
