# Copy of build/block/final.def, written by block/finish.tcl in make block (OpenROAD write_def).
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
GCELLGRID X 0 DO 9 STEP 6900 ;
GCELLGRID Y 0 DO 4 STEP 6900 ;
COMPONENTS 259 ;
    - FILLER_0_112 fill_1 + SOURCE DIST + PLACED ( 57500 4080 ) N ;
    - FILLER_0_113 fill_1 + SOURCE DIST + PLACED ( 57960 4080 ) N ;
    - FILLER_0_114 fill_1 + SOURCE DIST + PLACED ( 58420 4080 ) N ;
    - FILLER_0_115 fill_1 + SOURCE DIST + PLACED ( 58880 4080 ) N ;
    - FILLER_0_116 fill_1 + SOURCE DIST + PLACED ( 59340 4080 ) N ;
    - FILLER_0_117 fill_1 + SOURCE DIST + PLACED ( 59800 4080 ) N ;
    - FILLER_0_118 fill_1 + SOURCE DIST + PLACED ( 60260 4080 ) N ;
    - FILLER_0_119 fill_1 + SOURCE DIST + PLACED ( 60720 4080 ) N ;
    - FILLER_0_2 fill_1 + SOURCE DIST + PLACED ( 6900 4080 ) N ;
    - FILLER_0_3 fill_1 + SOURCE DIST + PLACED ( 7360 4080 ) N ;
    - FILLER_0_4 fill_1 + SOURCE DIST + PLACED ( 7820 4080 ) N ;
    - FILLER_0_5 fill_1 + SOURCE DIST + PLACED ( 8280 4080 ) N ;
    - FILLER_0_52 fill_1 + SOURCE DIST + PLACED ( 29900 4080 ) N ;
    - FILLER_0_53 fill_1 + SOURCE DIST + PLACED ( 30360 4080 ) N ;
    - FILLER_0_54 fill_1 + SOURCE DIST + PLACED ( 30820 4080 ) N ;
    - FILLER_0_55 fill_1 + SOURCE DIST + PLACED ( 31280 4080 ) N ;
    - FILLER_0_56 fill_1 + SOURCE DIST + PLACED ( 31740 4080 ) N ;
    - FILLER_0_57 fill_1 + SOURCE DIST + PLACED ( 32200 4080 ) N ;
    - FILLER_0_58 fill_1 + SOURCE DIST + PLACED ( 32660 4080 ) N ;
    - FILLER_0_59 fill_1 + SOURCE DIST + PLACED ( 33120 4080 ) N ;
    - FILLER_0_6 fill_1 + SOURCE DIST + PLACED ( 8740 4080 ) N ;
    - FILLER_0_62 fill_1 + SOURCE DIST + PLACED ( 34500 4080 ) N ;
    - FILLER_0_63 fill_1 + SOURCE DIST + PLACED ( 34960 4080 ) N ;
    - FILLER_0_64 fill_1 + SOURCE DIST + PLACED ( 35420 4080 ) N ;
    - FILLER_0_65 fill_1 + SOURCE DIST + PLACED ( 35880 4080 ) N ;
    - FILLER_0_66 fill_1 + SOURCE DIST + PLACED ( 36340 4080 ) N ;
    - FILLER_0_67 fill_1 + SOURCE DIST + PLACED ( 36800 4080 ) N ;
    - FILLER_0_68 fill_1 + SOURCE DIST + PLACED ( 37260 4080 ) N ;
    - FILLER_0_7 fill_1 + SOURCE DIST + PLACED ( 9200 4080 ) N ;
    - FILLER_0_8 fill_1 + SOURCE DIST + PLACED ( 9660 4080 ) N ;
    - FILLER_1_117 fill_1 + SOURCE DIST + PLACED ( 59800 8160 ) FS ;
    - FILLER_1_118 fill_1 + SOURCE DIST + PLACED ( 60260 8160 ) FS ;
    - FILLER_1_119 fill_1 + SOURCE DIST + PLACED ( 60720 8160 ) FS ;
    - FILLER_1_2 fill_1 + SOURCE DIST + PLACED ( 6900 8160 ) FS ;
    - FILLER_1_3 fill_1 + SOURCE DIST + PLACED ( 7360 8160 ) FS ;
    - FILLER_1_4 fill_1 + SOURCE DIST + PLACED ( 7820 8160 ) FS ;
    - FILLER_1_5 fill_1 + SOURCE DIST + PLACED ( 8280 8160 ) FS ;
    - FILLER_1_52 fill_1 + SOURCE DIST + PLACED ( 29900 8160 ) FS ;
    - FILLER_1_53 fill_1 + SOURCE DIST + PLACED ( 30360 8160 ) FS ;
    - FILLER_1_54 fill_1 + SOURCE DIST + PLACED ( 30820 8160 ) FS ;
    - FILLER_1_55 fill_1 + SOURCE DIST + PLACED ( 31280 8160 ) FS ;
    - FILLER_1_56 fill_1 + SOURCE DIST + PLACED ( 31740 8160 ) FS ;
    - FILLER_1_57 fill_1 + SOURCE DIST + PLACED ( 32200 8160 ) FS ;
    - FILLER_1_58 fill_1 + SOURCE DIST + PLACED ( 32660 8160 ) FS ;
    - FILLER_1_59 fill_1 + SOURCE DIST + PLACED ( 33120 8160 ) FS ;
    - FILLER_1_6 fill_1 + SOURCE DIST + PLACED ( 8740 8160 ) FS ;
    - FILLER_1_62 fill_1 + SOURCE DIST + PLACED ( 34500 8160 ) FS ;
    - FILLER_1_63 fill_1 + SOURCE DIST + PLACED ( 34960 8160 ) FS ;
    - FILLER_1_64 fill_1 + SOURCE DIST + PLACED ( 35420 8160 ) FS ;
    - FILLER_1_7 fill_1 + SOURCE DIST + PLACED ( 9200 8160 ) FS ;
    - FILLER_1_8 fill_1 + SOURCE DIST + PLACED ( 9660 8160 ) FS ;
    - FILLER_2_117 fill_1 + SOURCE DIST + PLACED ( 59800 12240 ) N ;
    - FILLER_2_118 fill_1 + SOURCE DIST + PLACED ( 60260 12240 ) N ;
    - FILLER_2_119 fill_1 + SOURCE DIST + PLACED ( 60720 12240 ) N ;
    - FILLER_2_2 fill_1 + SOURCE DIST + PLACED ( 6900 12240 ) N ;
    - FILLER_2_3 fill_1 + SOURCE DIST + PLACED ( 7360 12240 ) N ;
    - FILLER_2_4 fill_1 + SOURCE DIST + PLACED ( 7820 12240 ) N ;
    - FILLER_2_57 fill_1 + SOURCE DIST + PLACED ( 32200 12240 ) N ;
    - FILLER_2_58 fill_1 + SOURCE DIST + PLACED ( 32660 12240 ) N ;
    - FILLER_2_59 fill_1 + SOURCE DIST + PLACED ( 33120 12240 ) N ;
    - FILLER_2_62 fill_1 + SOURCE DIST + PLACED ( 34500 12240 ) N ;
    - FILLER_2_63 fill_1 + SOURCE DIST + PLACED ( 34960 12240 ) N ;
    - FILLER_2_64 fill_1 + SOURCE DIST + PLACED ( 35420 12240 ) N ;
    - FILLER_3_10 fill_1 + SOURCE DIST + PLACED ( 10580 16320 ) FS ;
    - FILLER_3_11 fill_1 + SOURCE DIST + PLACED ( 11040 16320 ) FS ;
    - FILLER_3_119 fill_1 + SOURCE DIST + PLACED ( 60720 16320 ) FS ;
    - FILLER_3_12 fill_1 + SOURCE DIST + PLACED ( 11500 16320 ) FS ;
    - FILLER_3_13 fill_1 + SOURCE DIST + PLACED ( 11960 16320 ) FS ;
    - FILLER_3_14 fill_1 + SOURCE DIST + PLACED ( 12420 16320 ) FS ;
    - FILLER_3_15 fill_1 + SOURCE DIST + PLACED ( 12880 16320 ) FS ;
    - FILLER_3_16 fill_1 + SOURCE DIST + PLACED ( 13340 16320 ) FS ;
    - FILLER_3_17 fill_1 + SOURCE DIST + PLACED ( 13800 16320 ) FS ;
    - FILLER_3_18 fill_1 + SOURCE DIST + PLACED ( 14260 16320 ) FS ;
    - FILLER_3_19 fill_1 + SOURCE DIST + PLACED ( 14720 16320 ) FS ;
    - FILLER_3_2 fill_1 + SOURCE DIST + PLACED ( 6900 16320 ) FS ;
    - FILLER_3_20 fill_1 + SOURCE DIST + PLACED ( 15180 16320 ) FS ;
    - FILLER_3_21 fill_1 + SOURCE DIST + PLACED ( 15640 16320 ) FS ;
    - FILLER_3_22 fill_1 + SOURCE DIST + PLACED ( 16100 16320 ) FS ;
    - FILLER_3_23 fill_1 + SOURCE DIST + PLACED ( 16560 16320 ) FS ;
    - FILLER_3_24 fill_1 + SOURCE DIST + PLACED ( 17020 16320 ) FS ;
    - FILLER_3_25 fill_1 + SOURCE DIST + PLACED ( 17480 16320 ) FS ;
    - FILLER_3_26 fill_1 + SOURCE DIST + PLACED ( 17940 16320 ) FS ;
    - FILLER_3_27 fill_1 + SOURCE DIST + PLACED ( 18400 16320 ) FS ;
    - FILLER_3_28 fill_1 + SOURCE DIST + PLACED ( 18860 16320 ) FS ;
    - FILLER_3_29 fill_1 + SOURCE DIST + PLACED ( 19320 16320 ) FS ;
    - FILLER_3_3 fill_1 + SOURCE DIST + PLACED ( 7360 16320 ) FS ;
    - FILLER_3_30 fill_1 + SOURCE DIST + PLACED ( 19780 16320 ) FS ;
    - FILLER_3_31 fill_1 + SOURCE DIST + PLACED ( 20240 16320 ) FS ;
    - FILLER_3_32 fill_1 + SOURCE DIST + PLACED ( 20700 16320 ) FS ;
    - FILLER_3_33 fill_1 + SOURCE DIST + PLACED ( 21160 16320 ) FS ;
    - FILLER_3_34 fill_1 + SOURCE DIST + PLACED ( 21620 16320 ) FS ;
    - FILLER_3_35 fill_1 + SOURCE DIST + PLACED ( 22080 16320 ) FS ;
    - FILLER_3_36 fill_1 + SOURCE DIST + PLACED ( 22540 16320 ) FS ;
    - FILLER_3_4 fill_1 + SOURCE DIST + PLACED ( 7820 16320 ) FS ;
    - FILLER_3_5 fill_1 + SOURCE DIST + PLACED ( 8280 16320 ) FS ;
    - FILLER_3_52 fill_1 + SOURCE DIST + PLACED ( 29900 16320 ) FS ;
    - FILLER_3_6 fill_1 + SOURCE DIST + PLACED ( 8740 16320 ) FS ;
    - FILLER_3_66 fill_1 + SOURCE DIST + PLACED ( 36340 16320 ) FS ;
    - FILLER_3_67 fill_1 + SOURCE DIST + PLACED ( 36800 16320 ) FS ;
    - FILLER_3_68 fill_1 + SOURCE DIST + PLACED ( 37260 16320 ) FS ;
    - FILLER_3_69 fill_1 + SOURCE DIST + PLACED ( 37720 16320 ) FS ;
    - FILLER_3_7 fill_1 + SOURCE DIST + PLACED ( 9200 16320 ) FS ;
    - FILLER_3_70 fill_1 + SOURCE DIST + PLACED ( 38180 16320 ) FS ;
    - FILLER_3_71 fill_1 + SOURCE DIST + PLACED ( 38640 16320 ) FS ;
    - FILLER_3_72 fill_1 + SOURCE DIST + PLACED ( 39100 16320 ) FS ;
    - FILLER_3_73 fill_1 + SOURCE DIST + PLACED ( 39560 16320 ) FS ;
    - FILLER_3_74 fill_1 + SOURCE DIST + PLACED ( 40020 16320 ) FS ;
    - FILLER_3_75 fill_1 + SOURCE DIST + PLACED ( 40480 16320 ) FS ;
    - FILLER_3_76 fill_1 + SOURCE DIST + PLACED ( 40940 16320 ) FS ;
    - FILLER_3_77 fill_1 + SOURCE DIST + PLACED ( 41400 16320 ) FS ;
    - FILLER_3_78 fill_1 + SOURCE DIST + PLACED ( 41860 16320 ) FS ;
    - FILLER_3_79 fill_1 + SOURCE DIST + PLACED ( 42320 16320 ) FS ;
    - FILLER_3_8 fill_1 + SOURCE DIST + PLACED ( 9660 16320 ) FS ;
    - FILLER_3_80 fill_1 + SOURCE DIST + PLACED ( 42780 16320 ) FS ;
    - FILLER_3_81 fill_1 + SOURCE DIST + PLACED ( 43240 16320 ) FS ;
    - FILLER_3_82 fill_1 + SOURCE DIST + PLACED ( 43700 16320 ) FS ;
    - FILLER_3_83 fill_1 + SOURCE DIST + PLACED ( 44160 16320 ) FS ;
    - FILLER_3_84 fill_1 + SOURCE DIST + PLACED ( 44620 16320 ) FS ;
    - FILLER_3_85 fill_1 + SOURCE DIST + PLACED ( 45080 16320 ) FS ;
    - FILLER_3_86 fill_1 + SOURCE DIST + PLACED ( 45540 16320 ) FS ;
    - FILLER_3_87 fill_1 + SOURCE DIST + PLACED ( 46000 16320 ) FS ;
    - FILLER_3_88 fill_1 + SOURCE DIST + PLACED ( 46460 16320 ) FS ;
    - FILLER_3_89 fill_1 + SOURCE DIST + PLACED ( 46920 16320 ) FS ;
    - FILLER_3_9 fill_1 + SOURCE DIST + PLACED ( 10120 16320 ) FS ;
    - FILLER_3_90 fill_1 + SOURCE DIST + PLACED ( 47380 16320 ) FS ;
    - FILLER_3_91 fill_1 + SOURCE DIST + PLACED ( 47840 16320 ) FS ;
    - FILLER_3_92 fill_1 + SOURCE DIST + PLACED ( 48300 16320 ) FS ;
    - FILLER_3_93 fill_1 + SOURCE DIST + PLACED ( 48760 16320 ) FS ;
    - FILLER_3_94 fill_1 + SOURCE DIST + PLACED ( 49220 16320 ) FS ;
    - FILLER_3_95 fill_1 + SOURCE DIST + PLACED ( 49680 16320 ) FS ;
    - FILLER_3_96 fill_1 + SOURCE DIST + PLACED ( 50140 16320 ) FS ;
    - FILLER_4_10 fill_1 + SOURCE DIST + PLACED ( 10580 20400 ) N ;
    - FILLER_4_100 fill_1 + SOURCE DIST + PLACED ( 51980 20400 ) N ;
    - FILLER_4_101 fill_1 + SOURCE DIST + PLACED ( 52440 20400 ) N ;
    - FILLER_4_102 fill_1 + SOURCE DIST + PLACED ( 52900 20400 ) N ;
    - FILLER_4_103 fill_1 + SOURCE DIST + PLACED ( 53360 20400 ) N ;
    - FILLER_4_104 fill_1 + SOURCE DIST + PLACED ( 53820 20400 ) N ;
    - FILLER_4_11 fill_1 + SOURCE DIST + PLACED ( 11040 20400 ) N ;
    - FILLER_4_116 fill_1 + SOURCE DIST + PLACED ( 59340 20400 ) N ;
    - FILLER_4_117 fill_1 + SOURCE DIST + PLACED ( 59800 20400 ) N ;
    - FILLER_4_118 fill_1 + SOURCE DIST + PLACED ( 60260 20400 ) N ;
    - FILLER_4_119 fill_1 + SOURCE DIST + PLACED ( 60720 20400 ) N ;
    - FILLER_4_12 fill_1 + SOURCE DIST + PLACED ( 11500 20400 ) N ;
    - FILLER_4_13 fill_1 + SOURCE DIST + PLACED ( 11960 20400 ) N ;
    - FILLER_4_14 fill_1 + SOURCE DIST + PLACED ( 12420 20400 ) N ;
    - FILLER_4_15 fill_1 + SOURCE DIST + PLACED ( 12880 20400 ) N ;
    - FILLER_4_16 fill_1 + SOURCE DIST + PLACED ( 13340 20400 ) N ;
    - FILLER_4_17 fill_1 + SOURCE DIST + PLACED ( 13800 20400 ) N ;
    - FILLER_4_18 fill_1 + SOURCE DIST + PLACED ( 14260 20400 ) N ;
    - FILLER_4_19 fill_1 + SOURCE DIST + PLACED ( 14720 20400 ) N ;
    - FILLER_4_2 fill_1 + SOURCE DIST + PLACED ( 6900 20400 ) N ;
    - FILLER_4_20 fill_1 + SOURCE DIST + PLACED ( 15180 20400 ) N ;
    - FILLER_4_21 fill_1 + SOURCE DIST + PLACED ( 15640 20400 ) N ;
    - FILLER_4_22 fill_1 + SOURCE DIST + PLACED ( 16100 20400 ) N ;
    - FILLER_4_23 fill_1 + SOURCE DIST + PLACED ( 16560 20400 ) N ;
    - FILLER_4_24 fill_1 + SOURCE DIST + PLACED ( 17020 20400 ) N ;
    - FILLER_4_25 fill_1 + SOURCE DIST + PLACED ( 17480 20400 ) N ;
    - FILLER_4_26 fill_1 + SOURCE DIST + PLACED ( 17940 20400 ) N ;
    - FILLER_4_27 fill_1 + SOURCE DIST + PLACED ( 18400 20400 ) N ;
    - FILLER_4_28 fill_1 + SOURCE DIST + PLACED ( 18860 20400 ) N ;
    - FILLER_4_29 fill_1 + SOURCE DIST + PLACED ( 19320 20400 ) N ;
    - FILLER_4_3 fill_1 + SOURCE DIST + PLACED ( 7360 20400 ) N ;
    - FILLER_4_30 fill_1 + SOURCE DIST + PLACED ( 19780 20400 ) N ;
    - FILLER_4_31 fill_1 + SOURCE DIST + PLACED ( 20240 20400 ) N ;
    - FILLER_4_32 fill_1 + SOURCE DIST + PLACED ( 20700 20400 ) N ;
    - FILLER_4_33 fill_1 + SOURCE DIST + PLACED ( 21160 20400 ) N ;
    - FILLER_4_34 fill_1 + SOURCE DIST + PLACED ( 21620 20400 ) N ;
    - FILLER_4_35 fill_1 + SOURCE DIST + PLACED ( 22080 20400 ) N ;
    - FILLER_4_36 fill_1 + SOURCE DIST + PLACED ( 22540 20400 ) N ;
    - FILLER_4_37 fill_1 + SOURCE DIST + PLACED ( 23000 20400 ) N ;
    - FILLER_4_38 fill_1 + SOURCE DIST + PLACED ( 23460 20400 ) N ;
    - FILLER_4_39 fill_1 + SOURCE DIST + PLACED ( 23920 20400 ) N ;
    - FILLER_4_4 fill_1 + SOURCE DIST + PLACED ( 7820 20400 ) N ;
    - FILLER_4_40 fill_1 + SOURCE DIST + PLACED ( 24380 20400 ) N ;
    - FILLER_4_41 fill_1 + SOURCE DIST + PLACED ( 24840 20400 ) N ;
    - FILLER_4_42 fill_1 + SOURCE DIST + PLACED ( 25300 20400 ) N ;
    - FILLER_4_43 fill_1 + SOURCE DIST + PLACED ( 25760 20400 ) N ;
    - FILLER_4_44 fill_1 + SOURCE DIST + PLACED ( 26220 20400 ) N ;
    - FILLER_4_45 fill_1 + SOURCE DIST + PLACED ( 26680 20400 ) N ;
    - FILLER_4_5 fill_1 + SOURCE DIST + PLACED ( 8280 20400 ) N ;
    - FILLER_4_53 fill_1 + SOURCE DIST + PLACED ( 30360 20400 ) N ;
    - FILLER_4_54 fill_1 + SOURCE DIST + PLACED ( 30820 20400 ) N ;
    - FILLER_4_55 fill_1 + SOURCE DIST + PLACED ( 31280 20400 ) N ;
    - FILLER_4_56 fill_1 + SOURCE DIST + PLACED ( 31740 20400 ) N ;
    - FILLER_4_57 fill_1 + SOURCE DIST + PLACED ( 32200 20400 ) N ;
    - FILLER_4_58 fill_1 + SOURCE DIST + PLACED ( 32660 20400 ) N ;
    - FILLER_4_59 fill_1 + SOURCE DIST + PLACED ( 33120 20400 ) N ;
    - FILLER_4_6 fill_1 + SOURCE DIST + PLACED ( 8740 20400 ) N ;
    - FILLER_4_62 fill_1 + SOURCE DIST + PLACED ( 34500 20400 ) N ;
    - FILLER_4_63 fill_1 + SOURCE DIST + PLACED ( 34960 20400 ) N ;
    - FILLER_4_64 fill_1 + SOURCE DIST + PLACED ( 35420 20400 ) N ;
    - FILLER_4_65 fill_1 + SOURCE DIST + PLACED ( 35880 20400 ) N ;
    - FILLER_4_66 fill_1 + SOURCE DIST + PLACED ( 36340 20400 ) N ;
    - FILLER_4_67 fill_1 + SOURCE DIST + PLACED ( 36800 20400 ) N ;
    - FILLER_4_68 fill_1 + SOURCE DIST + PLACED ( 37260 20400 ) N ;
    - FILLER_4_69 fill_1 + SOURCE DIST + PLACED ( 37720 20400 ) N ;
    - FILLER_4_7 fill_1 + SOURCE DIST + PLACED ( 9200 20400 ) N ;
    - FILLER_4_74 fill_1 + SOURCE DIST + PLACED ( 40020 20400 ) N ;
    - FILLER_4_75 fill_1 + SOURCE DIST + PLACED ( 40480 20400 ) N ;
    - FILLER_4_76 fill_1 + SOURCE DIST + PLACED ( 40940 20400 ) N ;
    - FILLER_4_77 fill_1 + SOURCE DIST + PLACED ( 41400 20400 ) N ;
    - FILLER_4_78 fill_1 + SOURCE DIST + PLACED ( 41860 20400 ) N ;
    - FILLER_4_79 fill_1 + SOURCE DIST + PLACED ( 42320 20400 ) N ;
    - FILLER_4_8 fill_1 + SOURCE DIST + PLACED ( 9660 20400 ) N ;
    - FILLER_4_80 fill_1 + SOURCE DIST + PLACED ( 42780 20400 ) N ;
    - FILLER_4_81 fill_1 + SOURCE DIST + PLACED ( 43240 20400 ) N ;
    - FILLER_4_82 fill_1 + SOURCE DIST + PLACED ( 43700 20400 ) N ;
    - FILLER_4_83 fill_1 + SOURCE DIST + PLACED ( 44160 20400 ) N ;
    - FILLER_4_84 fill_1 + SOURCE DIST + PLACED ( 44620 20400 ) N ;
    - FILLER_4_85 fill_1 + SOURCE DIST + PLACED ( 45080 20400 ) N ;
    - FILLER_4_86 fill_1 + SOURCE DIST + PLACED ( 45540 20400 ) N ;
    - FILLER_4_87 fill_1 + SOURCE DIST + PLACED ( 46000 20400 ) N ;
    - FILLER_4_88 fill_1 + SOURCE DIST + PLACED ( 46460 20400 ) N ;
    - FILLER_4_89 fill_1 + SOURCE DIST + PLACED ( 46920 20400 ) N ;
    - FILLER_4_9 fill_1 + SOURCE DIST + PLACED ( 10120 20400 ) N ;
    - FILLER_4_90 fill_1 + SOURCE DIST + PLACED ( 47380 20400 ) N ;
    - FILLER_4_91 fill_1 + SOURCE DIST + PLACED ( 47840 20400 ) N ;
    - FILLER_4_92 fill_1 + SOURCE DIST + PLACED ( 48300 20400 ) N ;
    - FILLER_4_93 fill_1 + SOURCE DIST + PLACED ( 48760 20400 ) N ;
    - FILLER_4_94 fill_1 + SOURCE DIST + PLACED ( 49220 20400 ) N ;
    - FILLER_4_95 fill_1 + SOURCE DIST + PLACED ( 49680 20400 ) N ;
    - FILLER_4_96 fill_1 + SOURCE DIST + PLACED ( 50140 20400 ) N ;
    - FILLER_4_97 fill_1 + SOURCE DIST + PLACED ( 50600 20400 ) N ;
    - FILLER_4_98 fill_1 + SOURCE DIST + PLACED ( 51060 20400 ) N ;
    - FILLER_4_99 fill_1 + SOURCE DIST + PLACED ( 51520 20400 ) N ;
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
    - VDDL + NET VDDL + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER met3 ( -500 -240 ) ( 500 240 )
        + FIXED ( 500 6120 ) N ;
    - VGND + NET VGND + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER met2 ( -500 -500 ) ( 500 500 )
        + FIXED ( 64100 28060 ) N ;
    - VPWR + NET VPWR + SPECIAL + DIRECTION INOUT + USE POWER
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
    - VGND ( PIN VGND ) ( tap_4_2 VGND ) ( tap_4_1 VGND ) ( tap_4_0 VGND ) ( tap_3_2 VGND ) ( tap_3_1 VGND ) ( tap_3_0 VGND )
      ( tap_2_2 VGND ) ( tap_2_1 VGND ) ( tap_2_0 VGND ) ( tap_1_2 VGND ) ( tap_1_1 VGND ) ( tap_1_0 VGND ) ( tap_0_2 VGND ) ( tap_0_1 VGND )
      ( tap_0_0 VGND ) ( shift_5 VGND ) ( shift_4 VGND ) ( shift_3 VGND ) ( shift_2 VGND ) ( shift_1 VGND ) ( shift_0 VGND ) ( restore_5 VGND )
      ( restore_4 VGND ) ( restore_3 VGND ) ( restore_2 VGND ) ( restore_1 VGND ) ( restore_0 VGND ) ( drive_5 VGND ) ( drive_4 VGND ) ( drive_3 VGND )
      ( drive_2 VGND ) ( drive_1 VGND ) ( drive_0 VGND ) ( constant VGND ) + USE GROUND
      + ROUTED met1 0 + SHAPE STRIPE ( 64100 20400 ) M1M2_2H
      NEW met1 480 + SHAPE STRIPE ( 62100 20400 ) ( 64600 20400 )
      NEW met1 0 + SHAPE STRIPE ( 64100 12240 ) M1M2_2H
      NEW met1 480 + SHAPE STRIPE ( 62100 12240 ) ( 64600 12240 )
      NEW met1 0 + SHAPE STRIPE ( 64100 4080 ) M1M2_2H
      NEW met1 480 + SHAPE STRIPE ( 62100 4080 ) ( 64600 4080 )
      NEW met2 1000 + SHAPE STRIPE ( 64100 3840 ) ( 64100 28560 ) ;
    - VPWR ( PIN VPWR ) ( tap_4_2 VPWR ) ( tap_4_1 VPWR ) ( tap_4_0 VPWR ) ( tap_3_2 VPWR ) ( tap_3_1 VPWR ) ( tap_3_0 VPWR )
      ( tap_2_2 VPWR ) ( tap_2_1 VPWR ) ( tap_2_0 VPWR ) ( tap_1_2 VPWR ) ( tap_1_1 VPWR ) ( tap_1_0 VPWR ) ( tap_0_2 VPWR ) ( tap_0_1 VPWR )
      ( tap_0_0 VPWR ) ( shift_5 VPWR ) ( shift_4 VPWR ) ( shift_3 VPWR ) ( shift_2 VPWR ) ( shift_1 VPWR ) ( shift_0 VPWR ) ( restore_5 VPWR )
      ( restore_4 VPWR ) ( restore_3 VPWR ) ( restore_2 VPWR ) ( restore_1 VPWR ) ( restore_0 VPWR ) ( drive_5 VPWR ) ( drive_4 VPWR ) ( drive_3 VPWR )
      ( drive_2 VPWR ) ( drive_1 VPWR ) ( drive_0 VPWR ) ( constant VPWR ) + USE POWER
      + ROUTED met1 0 + SHAPE STRIPE ( 3980 24480 ) M1M2_2H
      NEW met1 480 + SHAPE STRIPE ( 3480 24480 ) ( 5980 24480 )
      NEW met1 0 + SHAPE STRIPE ( 3980 16320 ) M1M2_2H
      NEW met1 480 + SHAPE STRIPE ( 3480 16320 ) ( 5980 16320 )
      NEW met1 0 + SHAPE STRIPE ( 3980 8160 ) M1M2_2H
      NEW met1 480 + SHAPE STRIPE ( 3480 8160 ) ( 5980 8160 )
      NEW met2 1000 + SHAPE STRIPE ( 3980 3840 ) ( 3980 28560 ) ;
END SPECIALNETS
NETS 26 ;
    - const_hi ( PIN const_hi ) ( constant HI ) + USE SIGNAL
      + ROUTED met2 ( 36570 23630 ) ( * 28220 0 )
      NEW met1 ( 36570 23630 ) ( 39330 * )
      NEW met1 ( 36570 23630 ) M1M2_2V
      NEW li1 ( 39330 23630 ) L1M1_2V ;
    - const_lo ( PIN const_lo ) ( constant LO ) + USE SIGNAL
      + ROUTED met2 ( 32890 22610 ) ( * 28220 0 )
      NEW met1 ( 32890 22610 ) ( 38870 * )
      NEW met1 ( 32890 22610 ) M1M2_2V
      NEW li1 ( 38870 22610 ) L1M1_2V ;
    - in_l[0] ( PIN in_l[0] ) ( shift_0 A ) + USE SIGNAL
      + ROUTED met2 ( 9890 340 0 ) ( * 850 )
      NEW met1 ( 8510 850 ) ( 9890 * )
      NEW met2 ( 8510 850 ) ( * 6290 )
      NEW met1 ( 8510 6290 ) ( 9890 * )
      NEW met1 ( 9890 6290 ) ( * 6970 )
      NEW met1 ( 9890 6970 ) ( 10810 * )
      NEW met1 ( 9890 850 ) M1M2_2V
      NEW met1 ( 8510 850 ) M1M2_2V
      NEW met1 ( 8510 6290 ) M1M2_2V
      NEW li1 ( 10810 6970 ) L1M1_2V ;
    - in_l[1] ( PIN in_l[1] ) ( shift_1 A ) + USE SIGNAL
      + ROUTED met2 ( 38410 340 0 ) ( * 1020 )
      NEW met2 ( 37950 1020 ) ( 38410 * )
      NEW met2 ( 37950 1020 ) ( * 5270 )
      NEW met1 ( 37490 5270 ) ( 37950 * )
      NEW met1 ( 37490 5270 ) ( * 6970 )
      NEW met1 ( 37490 6970 ) ( 38410 * )
      NEW met1 ( 37950 5270 ) M1M2_2V
      NEW li1 ( 38410 6970 ) L1M1_2V ;
    - in_l[2] ( PIN in_l[2] ) ( shift_2 A ) + USE SIGNAL
      + ROUTED met2 ( 10810 340 0 ) ( * 1700 )
      NEW met2 ( 9430 1700 ) ( 10810 * )
      NEW met2 ( 9430 1700 ) ( * 9350 )
      NEW met1 ( 9430 9350 ) ( 10810 * )
      NEW met1 ( 9430 9350 ) M1M2_2V
      NEW li1 ( 10810 9350 ) L1M1_2V ;
    - in_l[3] ( PIN in_l[3] ) ( shift_3 A ) + USE SIGNAL
      + ROUTED met2 ( 36570 340 0 ) ( * 9350 )
      NEW met1 ( 36570 9350 ) ( * 9690 )
      NEW met1 ( 36570 9350 ) M1M2_2V
      NEW li1 ( 36570 9690 ) L1M1_2V ;
    - in_l[4] ( PIN in_l[4] ) ( shift_4 A ) + USE SIGNAL
      + ROUTED met2 ( 8970 340 0 ) ( * 13430 )
      NEW met1 ( 8970 13430 ) ( * 14110 )
      NEW met1 ( 8970 13430 ) M1M2_2V
      NEW li1 ( 8970 14300 ) L1M1_2V ;
    - in_l[5] ( PIN in_l[5] ) ( shift_5 A ) + USE SIGNAL
      + ROUTED met2 ( 35650 340 0 ) ( * 1020 )
      NEW met2 ( 35190 1020 ) ( 35650 * )
      NEW met1 ( 35190 14110 ) ( 36570 * )
      NEW met2 ( 35190 1020 ) ( * 14110 )
      NEW met1 ( 35190 14110 ) M1M2_2V
      NEW li1 ( 36570 14110 ) L1M1_2V ;
    - out_h[0] ( PIN out_h[0] ) ( drive_0 X ) + USE SIGNAL
      + ROUTED met2 ( 31050 26180 ) ( * 28220 0 )
      NEW met2 ( 30130 26180 ) ( 31050 * )
      NEW met2 ( 30130 18190 ) ( * 26180 )
      NEW met1 ( 29440 18190 ) ( 30130 * )
      NEW met1 ( 30130 18190 ) M1M2_2V
      NEW li1 ( 29630 18190 ) L1M1_2H ;
    - out_h[1] ( PIN out_h[1] ) ( drive_1 X ) + USE SIGNAL
      + ROUTED met2 ( 34730 22100 ) ( * 28220 0 )
      NEW met2 ( 34730 22100 ) ( 36570 * )
      NEW met2 ( 36570 19550 ) ( * 22100 )
      NEW met1 ( 36570 19550 ) ( * 19890 )
      NEW met1 ( 36570 19890 ) ( 54970 * )
      NEW met1 ( 54970 18240 ) ( * 19890 )
      NEW met1 ( 36570 19550 ) M1M2_2V
      NEW li1 ( 54970 18240 ) L1M1_2H ;
    - out_h[2] ( PIN out_h[2] ) ( drive_2 X ) + USE SIGNAL
      + ROUTED met2 ( 35650 23290 ) ( * 28220 0 )
      NEW met1 ( 32430 23290 ) ( 35650 * )
      NEW met1 ( 32430 22610 ) ( * 23290 )
      NEW met1 ( 29900 22610 ) ( 32430 * )
      NEW met1 ( 35650 23290 ) M1M2_2V
      NEW li1 ( 29900 22610 ) L1M1_2V ;
    - out_h[3] ( PIN out_h[3] ) ( drive_3 X ) + USE SIGNAL
      + ROUTED met2 ( 31970 18530 ) ( * 28220 0 )
      NEW met1 ( 31970 18530 ) ( * 18870 )
      NEW met1 ( 31970 18870 ) ( 35650 * )
      NEW met1 ( 35650 18530 ) ( * 18870 )
      NEW met1 ( 35650 18530 ) ( 36110 * )
      NEW met1 ( 36110 18530 ) ( * 18870 )
      NEW met1 ( 36110 18870 ) ( 51750 * )
      NEW met1 ( 51750 18530 ) ( * 18870 )
      NEW met1 ( 51750 18530 ) ( 53590 * )
      NEW met1 ( 53590 17510 ) ( * 18530 )
      NEW met1 ( 53590 17510 ) ( 58190 * )
      NEW met1 ( 58190 17510 ) ( * 18240 )
      NEW met1 ( 31970 18530 ) M1M2_2V
      NEW li1 ( 58190 18240 ) L1M1_2H ;
    - out_h[4] ( PIN out_h[4] ) ( drive_4 X ) + USE SIGNAL
      + ROUTED met2 ( 30130 26860 ) ( * 28220 0 )
      NEW met2 ( 29210 26860 ) ( 30130 * )
      NEW met2 ( 29210 17510 ) ( * 26860 )
      NEW met1 ( 29210 17510 ) ( 32890 * )
      NEW met1 ( 32890 17510 ) ( * 18240 )
      NEW met1 ( 29210 17510 ) M1M2_2V
      NEW li1 ( 32890 18240 ) L1M1_2H ;
    - out_h[5] ( PIN out_h[5] ) ( drive_5 X ) + USE SIGNAL
      + ROUTED met2 ( 33810 21930 ) ( * 28220 0 )
      NEW met1 ( 33810 21930 ) ( 55890 * )
      NEW met1 ( 55890 21930 ) ( * 22610 )
      NEW met1 ( 55890 22610 ) ( 56810 * )
      NEW met1 ( 56810 22560 ) ( * 22610 )
      NEW met1 ( 33810 21930 ) M1M2_2V
      NEW li1 ( 56810 22560 ) L1M1_2H ;
    - shifted[0] ( restore_0 Y ) ( drive_0 A ) + USE SIGNAL
      + ROUTED met1 ( 26910 18190 ) ( 27370 * )
      NEW met1 ( 26910 18190 ) ( * 18530 )
      NEW met1 ( 25530 18530 ) ( 26910 * )
      NEW met1 ( 25530 18530 ) ( * 19210 )
      NEW met1 ( 24150 19210 ) ( 25530 * )
      NEW li1 ( 27370 18190 ) L1M1_2V
      NEW li1 ( 24150 19210 ) L1M1_2V ;
    - shifted[1] ( restore_1 Y ) ( drive_1 A ) + USE SIGNAL
      + ROUTED met1 ( 53130 17850 ) ( * 18020 )
      NEW met2 ( 53130 17850 ) ( * 19210 )
      NEW met1 ( 51750 19210 ) ( 53130 * )
      NEW met1 ( 51750 19210 ) ( * 19380 )
      NEW li1 ( 52940 18020 ) L1M1_2H
      NEW met1 ( 53130 17850 ) M1M2_2V
      NEW met1 ( 53130 19210 ) M1M2_2V
      NEW li1 ( 51940 19380 ) L1M1_2H ;
    - shifted[2] ( restore_2 Y ) ( drive_2 A ) + USE SIGNAL
      + ROUTED met2 ( 27830 19210 ) ( * 22610 )
      NEW met1 ( 25990 19210 ) ( 27830 * )
      NEW li1 ( 27830 22610 ) L1M1_2V
      NEW met1 ( 27830 22610 ) M1M2_2V
      NEW met1 ( 27830 19210 ) M1M2_2V
      NEW li1 ( 25990 19210 ) L1M1_2V ;
    - shifted[3] ( restore_3 Y ) ( drive_3 A ) + USE SIGNAL
      + ROUTED met2 ( 56350 18190 ) ( * 21590 )
      NEW met1 ( 56350 21590 ) ( 58650 * )
      NEW li1 ( 56350 18190 ) L1M1_2V
      NEW met1 ( 56350 18190 ) M1M2_2V
      NEW met1 ( 56350 21590 ) M1M2_2V
      NEW li1 ( 58650 21590 ) L1M1_2V ;
    - shifted[4] ( restore_4 Y ) ( drive_4 A ) + USE SIGNAL
      + ROUTED met1 ( 31050 18190 ) ( * 19210 )
      NEW met1 ( 31050 19210 ) ( 35650 * )
      NEW met1 ( 35650 19210 ) ( * 19380 )
      NEW li1 ( 31050 18190 ) L1M1_2V
      NEW li1 ( 35650 19570 ) L1M1_2V ;
    - shifted[5] ( restore_5 Y ) ( drive_5 A ) + USE SIGNAL
      + ROUTED met2 ( 54970 22610 ) ( * 22780 )
      NEW met2 ( 54970 22780 ) ( 55430 * )
      NEW met2 ( 55430 19210 ) ( * 22780 )
      NEW met1 ( 55430 19210 ) ( 60030 * )
      NEW li1 ( 54970 22610 ) L1M1_2V
      NEW met1 ( 54970 22610 ) M1M2_2V
      NEW met1 ( 55430 19210 ) M1M2_2V
      NEW li1 ( 60030 19210 ) L1M1_2V ;
    - shifted_n[0] ( shift_0 Y ) ( restore_0 A ) + USE SIGNAL
      + ROUTED met1 ( 28290 5610 ) ( 32890 * )
      NEW met2 ( 32890 5610 ) ( * 13800 )
      NEW met2 ( 32890 13800 ) ( 33350 * )
      NEW met2 ( 33350 13800 ) ( * 17170 )
      NEW met1 ( 29670 17170 ) ( 33350 * )
      NEW met1 ( 29670 16830 ) ( * 17170 )
      NEW met1 ( 23690 16830 ) ( 29670 * )
      NEW met1 ( 23690 16830 ) ( * 18190 )
      NEW li1 ( 28290 5610 ) L1M1_2V
      NEW met1 ( 32890 5610 ) M1M2_2V
      NEW met1 ( 33350 17170 ) M1M2_2V
      NEW li1 ( 23690 18190 ) L1M1_2V ;
    - shifted_n[1] ( shift_1 Y ) ( restore_1 A ) + USE SIGNAL
      + ROUTED met1 ( 55890 5610 ) ( 60490 * )
      NEW met1 ( 60490 16830 ) ( * 17170 )
      NEW met1 ( 51750 16830 ) ( 60490 * )
      NEW met1 ( 51750 16830 ) ( * 18190 )
      NEW met1 ( 51290 18190 ) ( 51750 * )
      NEW met2 ( 60490 5610 ) ( * 17170 )
      NEW li1 ( 55890 5610 ) L1M1_2V
      NEW met1 ( 60490 5610 ) M1M2_2V
      NEW met1 ( 60490 17170 ) M1M2_2V
      NEW li1 ( 51290 18190 ) L1M1_2V ;
    - shifted_n[2] ( shift_2 Y ) ( restore_2 A ) + USE SIGNAL
      + ROUTED met1 ( 25530 17510 ) ( * 18020 )
      NEW met1 ( 28290 10710 ) ( 34270 * )
      NEW met2 ( 34270 10710 ) ( * 15300 )
      NEW met3 ( 28290 15300 ) ( 34270 * )
      NEW met2 ( 28290 15300 ) ( * 17510 )
      NEW met1 ( 25530 17510 ) ( 28290 * )
      NEW li1 ( 25340 18020 ) L1M1_2H
      NEW li1 ( 28290 10710 ) L1M1_2V
      NEW met1 ( 34270 10710 ) M1M2_2V
      NEW met2 ( 34270 15300 ) M2M3_2H
      NEW met2 ( 28290 15300 ) M2M3_2H
      NEW met1 ( 28290 17510 ) M1M2_2V ;
    - shifted_n[3] ( shift_3 Y ) ( restore_3 A ) + USE SIGNAL
      + ROUTED met1 ( 59110 11390 ) ( 60950 * )
      NEW met1 ( 58190 22610 ) ( 60950 * )
      NEW met2 ( 60950 11390 ) ( * 22610 )
      NEW li1 ( 59110 11390 ) L1M1_2V
      NEW met1 ( 60950 11390 ) M1M2_2V
      NEW met1 ( 60950 22610 ) M1M2_2V
      NEW li1 ( 58190 22610 ) L1M1_2V ;
    - shifted_n[4] ( shift_4 Y ) ( restore_4 A ) + USE SIGNAL
      + ROUTED met1 ( 31510 15470 ) ( 35190 * )
      NEW met2 ( 35190 15470 ) ( * 18190 )
      NEW li1 ( 31510 15470 ) L1M1_2V
      NEW met1 ( 35190 15470 ) M1M2_2V
      NEW li1 ( 35190 18190 ) L1M1_2V
      NEW met1 ( 35190 18190 ) M1M2_2V ;
    - shifted_n[5] ( shift_5 Y ) ( restore_5 A ) + USE SIGNAL
      + ROUTED met2 ( 59110 15130 ) ( * 17510 )
      NEW met1 ( 59110 17510 ) ( * 18190 )
      NEW met1 ( 59110 18190 ) ( 59570 * )
      NEW li1 ( 59110 15130 ) L1M1_2V
      NEW met1 ( 59110 15130 ) M1M2_2V
      NEW met1 ( 59110 17510 ) M1M2_2V
      NEW li1 ( 59380 18190 ) L1M1_2H ;
END NETS
END DESIGN
