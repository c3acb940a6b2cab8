# hv_inv_1 with a RECT of three coordinates
VERSION 5.7 ;
MACRO hv_inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 5.040 ;
  SITE zeox_hv ;
  OBS
      LAYER Metal1 ;
        RECT 0.830 1.560 1.580 ;
  END
END hv_inv_1
END LIBRARY
