# 0.01 um wider than two sites
VERSION 5.7 ;
MACRO width_off
  CLASS CORE ;
  SIZE 0.970 BY 5.040 ;
  SYMMETRY X Y ;
  SITE zeox_hv ;
END width_off
END LIBRARY
