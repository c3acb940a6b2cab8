# hv_inv_1 with a statement the reader does not know inside the macro
VERSION 5.7 ;
MACRO hv_inv_1
  CLASS CORE ;
  SIZE 1.920 BY 5.040 ;
  SITE zeox_hv ;
  DENSITY 0.5 ;
END hv_inv_1
END LIBRARY
