# hv_inv_1 with a letter in one of A's RECT coordinates
VERSION 5.7 ;
MACRO hv_inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 5.040 ;
  SITE zeox_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.560 1.O90 1.800 ;
    END
  END A
END hv_inv_1
END LIBRARY
