# VDDL Metal2 stripes that end at the top of ROW_1, one row short of ROW_2 (the Metal3 wire over ROW_2 has no via down)
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN short_stripe ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 7680 22680 ) ;
ROW ROW_0 ts33_site 0 0 N DO 16 BY 1 STEP 480 0 ;
ROW ROW_1 ts33_site 0 7560 FS DO 16 BY 1 STEP 480 0 ;
ROW ROW_2 ts33_site 0 15120 N DO 16 BY 1 STEP 480 0 ;
VIAS 1 ;
    - via2_3_440_1000_2_1_410_410 + VIARULE via2Array + CUTSIZE 190 190  + LAYERS Metal2 Via2 Metal3  + CUTSPACING 220 220  + ENCLOSURE 125 50 50 5  + ROWCOL 2 1  ;
END VIAS
COMPONENTS 12 ;
    - cap_0_left ts33_tap + SOURCE DIST + FIXED ( 0 0 ) N ;
    - cap_0_right ts33_tap + SOURCE DIST + FIXED ( 5760 0 ) FN ;
    - cap_1_left ts33_tap + SOURCE DIST + FIXED ( 0 7560 ) FS ;
    - cap_1_right ts33_tap + SOURCE DIST + FIXED ( 5760 7560 ) S ;
    - cap_2_left ts33_tap + SOURCE DIST + FIXED ( 0 15120 ) N ;
    - cap_2_right ts33_tap + SOURCE DIST + FIXED ( 5760 15120 ) FN ;
    - inv_0_a ts33_inv_1 + PLACED ( 1920 0 ) N ;
    - inv_0_b ts33_inv_1 + PLACED ( 3840 0 ) N ;
    - inv_1_a ts33_inv_1 + PLACED ( 1920 7560 ) FS ;
    - inv_1_b ts33_inv_1 + PLACED ( 3840 7560 ) FS ;
    - inv_2_a ts33_inv_1 + PLACED ( 1920 15120 ) N ;
    - inv_2_b ts33_inv_1 + PLACED ( 3840 15120 ) N ;
END COMPONENTS
SPECIALNETS 1 ;
    - VDDL ( * VDDL ) + USE POWER
      + ROUTED Metal2 440 + SHAPE STRIPE ( 960 0 ) ( 960 15120 )
      NEW Metal2 440 + SHAPE STRIPE ( 6720 0 ) ( 6720 15120 )
      NEW Metal2 0 + SHAPE STRIPE ( 960 11340 ) via2_3_440_1000_2_1_410_410
      NEW Metal3 440 + SHAPE STRIPE ( 0 18900 ) ( 7680 18900 ) ;
END SPECIALNETS
END DESIGN
