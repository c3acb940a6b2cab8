# as taps_36p00.def, with a row that lacks its site count: fails to read
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN aon_counter_top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 94080 30240 ) ;
ROW ROW_0 zeox_hv 10080 10080 N DO BY 1 STEP 480 0 ;
ROW ROW_1 zeox_hv 10080 15120 FS DO 154 BY 1 STEP 480 0 ;
COMPONENTS 8 ;
- TAP_0_0 hv_tap + FIXED ( 10080 10080 ) N ;
- TAP_0_1 hv_tap + FIXED ( 46080 10080 ) N ;
- TAP_0_2 hv_tap + FIXED ( 82080 10080 ) N ;
- TAP_1_3 hv_tap + FIXED ( 10080 15120 ) FS ;
- TAP_1_4 hv_tap + FIXED ( 28080 15120 ) FS ;
- TAP_1_5 hv_tap + FIXED ( 46080 15120 ) FS ;
- TAP_1_6 hv_tap + FIXED ( 82080 15120 ) FS ;
- counter_0 hv_dfrbp_1 + PLACED ( 12000 10080 ) N ;
END COMPONENTS
END DESIGN
