# SIZE line without BY
VERSION 5.7 ;
MACRO garbled
  CLASS CORE ;
  SIZE 0.960 5.040 ;
  SYMMETRY X Y ;
  SITE zeox_hv ;
END garbled
END LIBRARY
