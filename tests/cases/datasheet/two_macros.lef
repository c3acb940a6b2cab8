# two macros in one file
VERSION 5.7 ;
MACRO hv_inv_1
  CLASS CORE ;
  SIZE 1.920 BY 5.040 ;
  SITE zeox_hv ;
END hv_inv_1
MACRO hv_nokit_1
  CLASS CORE ;
  SIZE 1.920 BY 5.040 ;
  SITE zeox_hv ;
END hv_nokit_1
END LIBRARY
