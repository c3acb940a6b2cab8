# hv_inv_1 without its SIZE
VERSION 5.7 ;
MACRO hv_inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE zeox_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.560 1.090 1.800 ;
    END
  END A
END hv_inv_1
END LIBRARY
