# placed.def   two placed rows with taps at sites 0 and 60, written by hand for test_block.py
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN safesize_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 34040 16320 ) ;
ROW ROW_0 safesize_site 920 4080 N DO 70 BY 1 STEP 460 0 ;
ROW ROW_1 safesize_site 920 8160 FS DO 70 BY 1 STEP 460 0 ;
COMPONENTS 9 ;
    - tap_0_0 tap_1 + FIXED ( 920 4080 ) N ;
    - tap_0_1 tap_1 + FIXED ( 28520 4080 ) N ;
    - tap_1_0 tap_1 + FIXED ( 920 8160 ) FS ;
    - tap_1_1 tap_1 + FIXED ( 28520 8160 ) FS ;
    - shift_0 lsup_scc_1 + FIXED ( 1840 4080 ) N ;
    - shift_3 lsup_dcvs_1 + FIXED ( 1840 8160 ) FS ;
    - restore_0 inv_1 + PLACED ( 29440 4080 ) N ;
    - constant tie_1 + PLACED ( 31280 4080 ) N ;
    - drive_0 buf_2 + PLACED ( 29440 8160 ) FS ;
END COMPONENTS
NETS 2 ;
    - shifted_n[0] ( shift_0 Y ) ( restore_0 A ) + USE SIGNAL ;
    - shifted[0] ( restore_0 Y ) ( drive_0 A ) + USE SIGNAL ;
END NETS
END DESIGN
