# 0.01 um lower than the row
VERSION 5.7 ;
MACRO height_off
  CLASS CORE ;
  SIZE 0.960 BY 5.030 ;
  SYMMETRY X Y ;
  SITE zeox_hv ;
END height_off
END LIBRARY
