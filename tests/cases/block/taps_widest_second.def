# taps_widest_first.def with its rows' taps swapped: the second row holds the widest gap
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN aon_counter_top ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 94080 30240 ) ;
ROW ROW_0 zeox_hv 10080 10080 N DO 154 BY 1 STEP 480 0 ;
ROW ROW_1 zeox_hv 10080 15120 FS DO 154 BY 1 STEP 480 0 ;
COMPONENTS 10 ;
- TAP_0_0 hv_tap + FIXED ( 10080 10080 ) N ;
- TAP_0_1 hv_tap + FIXED ( 30240 10080 ) N ;
- TAP_0_2 hv_tap + FIXED ( 50400 10080 ) N ;
- TAP_0_3 hv_tap + FIXED ( 70560 10080 ) N ;
- TAP_0_4 hv_tap + FIXED ( 82080 10080 ) N ;
- TAP_1_5 hv_tap + FIXED ( 10080 15120 ) FS ;
- TAP_1_6 hv_tap + FIXED ( 40080 15120 ) FS ;
- TAP_1_7 hv_tap + FIXED ( 52080 15120 ) FS ;
- TAP_1_8 hv_tap + FIXED ( 82080 15120 ) FS ;
- counter_0 hv_dfrbp_1 + PLACED ( 12000 10080 ) N ;
END COMPONENTS
END DESIGN
