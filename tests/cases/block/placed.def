# Copy of build/block/placed.def, written by block/flow.tcl in make block (OpenROAD write_def).
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN safesize_block ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 66240 28560 ) ;
ROW ROW_0 safesize_site 5980 4080 N DO 122 BY 1 STEP 460 0 ;
ROW ROW_1 safesize_site 5980 8160 FS DO 122 BY 1 STEP 460 0 ;
ROW ROW_2 safesize_site 5980 12240 N DO 122 BY 1 STEP 460 0 ;
ROW ROW_3 safesize_site 5980 16320 FS DO 122 BY 1 STEP 460 0 ;
ROW ROW_4 safesize_site 5980 20400 N DO 122 BY 1 STEP 460 0 ;
TRACKS X 230 DO 144 STEP 460 LAYER li1 ;
TRACKS Y 230 DO 62 STEP 460 LAYER li1 ;
TRACKS X 170 DO 195 STEP 340 LAYER met1 ;
TRACKS Y 170 DO 84 STEP 340 LAYER met1 ;
TRACKS X 230 DO 144 STEP 460 LAYER met2 ;
TRACKS Y 230 DO 62 STEP 460 LAYER met2 ;
TRACKS X 340 DO 97 STEP 680 LAYER met3 ;
TRACKS Y 340 DO 42 STEP 680 LAYER met3 ;
COMPONENTS 34 ;
    - constant tie_1 + PLACED ( 38180 20400 ) N ;
    - drive_0 buf_2 + PLACED ( 26680 16320 ) FS ;
    - drive_1 buf_2 + PLACED ( 52440 16320 ) FS ;
    - drive_2 buf_2 + PLACED ( 27140 20400 ) N ;
    - drive_3 buf_2 + PLACED ( 55660 16320 ) FS ;
    - drive_4 buf_2 + PLACED ( 30360 16320 ) FS ;
    - drive_5 buf_2 + PLACED ( 54280 20400 ) N ;
    - restore_0 inv_1 + PLACED ( 23000 16320 ) FS ;
    - restore_1 inv_1 + PLACED ( 50600 16320 ) FS ;
    - restore_2 inv_1 + PLACED ( 24840 16320 ) FS ;
    - restore_3 inv_1 + PLACED ( 57500 20400 ) N ;
    - restore_4 inv_1 + PLACED ( 34500 16320 ) FS ;
    - restore_5 inv_1 + PLACED ( 58880 16320 ) FS ;
    - shift_0 lsup_scc_1 + FIXED ( 10120 4080 ) N ;
    - shift_1 lsup_scc_1 + FIXED ( 37720 4080 ) N ;
    - shift_2 lsup_scc_1 + FIXED ( 10120 8160 ) FS ;
    - shift_3 lsup_dcvs_1 + FIXED ( 35880 8160 ) FS ;
    - shift_4 lsup_dcvs_1 + FIXED ( 8280 12240 ) N ;
    - shift_5 lsup_dcvs_1 + FIXED ( 35880 12240 ) N ;
    - tap_0_0 tap_1 + FIXED ( 5980 4080 ) N ;
    - tap_0_1 tap_1 + FIXED ( 33580 4080 ) N ;
    - tap_0_2 tap_1 + FIXED ( 61180 4080 ) N ;
    - tap_1_0 tap_1 + FIXED ( 5980 8160 ) FS ;
    - tap_1_1 tap_1 + FIXED ( 33580 8160 ) FS ;
    - tap_1_2 tap_1 + FIXED ( 61180 8160 ) FS ;
    - tap_2_0 tap_1 + FIXED ( 5980 12240 ) N ;
    - tap_2_1 tap_1 + FIXED ( 33580 12240 ) N ;
    - tap_2_2 tap_1 + FIXED ( 61180 12240 ) N ;
    - tap_3_0 tap_1 + FIXED ( 5980 16320 ) FS ;
    - tap_3_1 tap_1 + FIXED ( 33580 16320 ) FS ;
    - tap_3_2 tap_1 + FIXED ( 61180 16320 ) FS ;
    - tap_4_0 tap_1 + FIXED ( 5980 20400 ) N ;
    - tap_4_1 tap_1 + FIXED ( 33580 20400 ) N ;
    - tap_4_2 tap_1 + FIXED ( 61180 20400 ) N ;
END COMPONENTS
PINS 17 ;
    - VDDL + NET VDDL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER met3 ( -500 -240 ) ( 500 240 )
        + FIXED ( 500 6120 ) N ;
    - VGND + NET VGND + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met2 ( -500 -500 ) ( 500 500 )
        + FIXED ( 64100 28060 ) N ;
    - VPWR + NET VPWR + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER met2 ( -500 -500 ) ( 500 500 )
        + FIXED ( 3980 28060 ) N ;
    - const_hi + NET const_hi + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -85 -207 ) ( 85 208 )
        + PLACED ( 36570 28352 ) N ;
    - const_lo + NET const_lo + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -85 -207 ) ( 85 208 )
        + PLACED ( 32890 28352 ) N ;
    - in_l[0] + NET in_l[0] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -85 -207 ) ( 85 208 )
        + PLACED ( 9890 207 ) N ;
    - in_l[1] + NET in_l[1] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -85 -207 ) ( 85 208 )
        + PLACED ( 38410 207 ) N ;
    - in_l[2] + NET in_l[2] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -85 -207 ) ( 85 208 )
        + PLACED ( 10810 207 ) N ;
    - in_l[3] + NET in_l[3] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -85 -207 ) ( 85 208 )
        + PLACED ( 36570 207 ) N ;
    - in_l[4] + NET in_l[4] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -85 -207 ) ( 85 208 )
        + PLACED ( 8970 207 ) N ;
    - in_l[5] + NET in_l[5] + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -85 -207 ) ( 85 208 )
        + PLACED ( 35650 207 ) N ;
    - out_h[0] + NET out_h[0] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -85 -207 ) ( 85 208 )
        + PLACED ( 31050 28352 ) N ;
    - out_h[1] + NET out_h[1] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -85 -207 ) ( 85 208 )
        + PLACED ( 34730 28352 ) N ;
    - out_h[2] + NET out_h[2] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -85 -207 ) ( 85 208 )
        + PLACED ( 35650 28352 ) N ;
    - out_h[3] + NET out_h[3] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -85 -207 ) ( 85 208 )
        + PLACED ( 31970 28352 ) N ;
    - out_h[4] + NET out_h[4] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -85 -207 ) ( 85 208 )
        + PLACED ( 30130 28352 ) N ;
    - out_h[5] + NET out_h[5] + DIRECTION OUTPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -85 -207 ) ( 85 208 )
        + PLACED ( 33810 28352 ) N ;
END PINS
SPECIALNETS 3 ;
    - VDDL ( PIN VDDL ) ( * VDDL ) + USE POWER
      + ROUTED met3 480 + SHAPE STRIPE ( 0 6120 ) ( 1680 6120 )
      NEW met3 1000 + SHAPE STRIPE ( 1680 5880 ) ( 1680 14520 )
      NEW met2 0 + SHAPE STRIPE ( 55430 14280 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 50830 14280 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 46230 14280 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 41630 14280 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 37030 14280 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 27830 14280 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 23230 14280 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 18630 14280 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 14030 14280 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 9430 14280 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 55430 10200 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 50830 10200 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 46230 10200 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 41630 10200 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 37030 10200 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 25070 10200 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 20470 10200 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 15870 10200 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 11270 10200 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 52670 6120 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 48070 6120 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 43470 6120 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 38870 6120 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 25070 6120 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 20470 6120 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 15870 6120 ) M2M3_2H
      NEW met2 0 + SHAPE STRIPE ( 11270 6120 ) M2M3_2H
      NEW met3 480 + SHAPE STRIPE ( 1180 14280 ) ( 62100 14280 )
      NEW met3 480 + SHAPE STRIPE ( 1180 10200 ) ( 62100 10200 )
      NEW met3 480 + SHAPE STRIPE ( 1180 6120 ) ( 62100 6120 ) ;
    - VGND ( PIN VGND ) ( * VGND ) + USE GROUND
      + ROUTED met1 0 + SHAPE STRIPE ( 64100 20400 ) M1M2_2H
      NEW met1 480 + SHAPE STRIPE ( 62100 20400 ) ( 64600 20400 )
      NEW met1 0 + SHAPE STRIPE ( 64100 12240 ) M1M2_2H
      NEW met1 480 + SHAPE STRIPE ( 62100 12240 ) ( 64600 12240 )
      NEW met1 0 + SHAPE STRIPE ( 64100 4080 ) M1M2_2H
      NEW met1 480 + SHAPE STRIPE ( 62100 4080 ) ( 64600 4080 )
      NEW met2 1000 + SHAPE STRIPE ( 64100 3840 ) ( 64100 28560 ) ;
    - VPWR ( PIN VPWR ) ( * VPWR ) + USE POWER
      + ROUTED met1 0 + SHAPE STRIPE ( 3980 24480 ) M1M2_2H
      NEW met1 480 + SHAPE STRIPE ( 3480 24480 ) ( 5980 24480 )
      NEW met1 0 + SHAPE STRIPE ( 3980 16320 ) M1M2_2H
      NEW met1 480 + SHAPE STRIPE ( 3480 16320 ) ( 5980 16320 )
      NEW met1 0 + SHAPE STRIPE ( 3980 8160 ) M1M2_2H
      NEW met1 480 + SHAPE STRIPE ( 3480 8160 ) ( 5980 8160 )
      NEW met2 1000 + SHAPE STRIPE ( 3980 3840 ) ( 3980 28560 ) ;
END SPECIALNETS
NETS 26 ;
    - const_hi ( PIN const_hi ) ( constant HI ) + USE SIGNAL ;
    - const_lo ( PIN const_lo ) ( constant LO ) + USE SIGNAL ;
    - in_l[0] ( PIN in_l[0] ) ( shift_0 A ) + USE SIGNAL ;
    - in_l[1] ( PIN in_l[1] ) ( shift_1 A ) + USE SIGNAL ;
    - in_l[2] ( PIN in_l[2] ) ( shift_2 A ) + USE SIGNAL ;
    - in_l[3] ( PIN in_l[3] ) ( shift_3 A ) + USE SIGNAL ;
    - in_l[4] ( PIN in_l[4] ) ( shift_4 A ) + USE SIGNAL ;
    - in_l[5] ( PIN in_l[5] ) ( shift_5 A ) + USE SIGNAL ;
    - out_h[0] ( PIN out_h[0] ) ( drive_0 X ) + USE SIGNAL ;
    - out_h[1] ( PIN out_h[1] ) ( drive_1 X ) + USE SIGNAL ;
    - out_h[2] ( PIN out_h[2] ) ( drive_2 X ) + USE SIGNAL ;
    - out_h[3] ( PIN out_h[3] ) ( drive_3 X ) + USE SIGNAL ;
    - out_h[4] ( PIN out_h[4] ) ( drive_4 X ) + USE SIGNAL ;
    - out_h[5] ( PIN out_h[5] ) ( drive_5 X ) + USE SIGNAL ;
    - shifted[0] ( restore_0 Y ) ( drive_0 A ) + USE SIGNAL ;
    - shifted[1] ( restore_1 Y ) ( drive_1 A ) + USE SIGNAL ;
    - shifted[2] ( restore_2 Y ) ( drive_2 A ) + USE SIGNAL ;
    - shifted[3] ( restore_3 Y ) ( drive_3 A ) + USE SIGNAL ;
    - shifted[4] ( restore_4 Y ) ( drive_4 A ) + USE SIGNAL ;
    - shifted[5] ( restore_5 Y ) ( drive_5 A ) + USE SIGNAL ;
    - shifted_n[0] ( shift_0 Y ) ( restore_0 A ) + USE SIGNAL ;
    - shifted_n[1] ( shift_1 Y ) ( restore_1 A ) + USE SIGNAL ;
    - shifted_n[2] ( shift_2 Y ) ( restore_2 A ) + USE SIGNAL ;
    - shifted_n[3] ( shift_3 Y ) ( restore_3 A ) + USE SIGNAL ;
    - shifted_n[4] ( shift_4 Y ) ( restore_4 A ) + USE SIGNAL ;
    - shifted_n[5] ( shift_5 Y ) ( restore_5 A ) + USE SIGNAL ;
END NETS
END DESIGN
