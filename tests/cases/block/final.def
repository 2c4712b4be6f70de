# final.def   a routed row of tap_1, inv_1 and buf_2, written by hand for test_block.py
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN safesize_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9200 12240 ) ;
ROW ROW_0 safesize_site 920 4080 N DO 16 BY 1 STEP 460 0 ;
TRACKS X 230 DO 20 STEP 460 LAYER li1 ;
TRACKS Y 230 DO 26 STEP 460 LAYER li1 ;
TRACKS X 170 DO 27 STEP 340 LAYER met1 ;
TRACKS Y 170 DO 36 STEP 340 LAYER met1 ;
TRACKS X 230 DO 20 STEP 460 LAYER met2 ;
TRACKS Y 230 DO 26 STEP 460 LAYER met2 ;
TRACKS X 340 DO 13 STEP 680 LAYER met3 ;
TRACKS Y 340 DO 18 STEP 680 LAYER met3 ;
GCELLGRID X 0 DO 2 STEP 6900 ;
GCELLGRID Y 0 DO 2 STEP 6900 ;
COMPONENTS 6 ;
    - tap_0_0 tap_1 + FIXED ( 920 4080 ) N ;
    - restore_0 inv_1 + PLACED ( 1840 4080 ) N ;
    - FILLER_0_6 fill_1 + SOURCE DIST + PLACED ( 3680 4080 ) N ;
    - drive_0 buf_2 + PLACED ( 4140 4080 ) N ;
    - FILLER_0_14 fill_1 + SOURCE DIST + PLACED ( 7360 4080 ) N ;
    - FILLER_0_15 fill_1 + SOURCE DIST + PLACED ( 7820 4080 ) N ;
END COMPONENTS
PINS 1 ;
    - in_l[0] + NET in_l[0] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -85 -340 ) ( 85 340 )
        + PLACED ( 1610 340 ) N ;
END PINS
SPECIALNETS 2 ;
    - VGND ( * VGND ) + USE GROUND ;
    - VPWR ( * VPWR ) + USE POWER ;
END SPECIALNETS
NETS 2 ;
    - in_l[0] ( PIN in_l[0] ) ( restore_0 A ) + USE SIGNAL
      + ROUTED met2 ( 1610 340 0 ) ( * 6290 )
      NEW met1 ( 1610 6290 ) ( 2530 * )
      NEW met1 ( 1610 6290 ) M1M2_2V
      NEW li1 ( 2530 6290 ) L1M1_2V ;
    - shifted[0] ( restore_0 Y ) ( drive_0 A ) + USE SIGNAL
      + ROUTED li1 ( 2990 5270 ) L1M1_2V
      NEW met1 ( 2990 5270 ) ( * 6290 )
      NEW met1 ( 2990 6290 ) ( 4830 * )
      NEW li1 ( 4830 6290 ) L1M1_2V ;
END NETS
END DESIGN
