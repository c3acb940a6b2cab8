# hv_inv_1's pin A drawn about an origin 0.96 um into the cell
VERSION 5.7 ;
MACRO hv_inv_1
  CLASS CORE ;
  ORIGIN 0.960 0.000 ;
  SIZE 1.920 BY 5.040 ;
  SITE zeox_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.385 1.560 0.130 1.800 ;
    END
  END A
END hv_inv_1
END LIBRARY
