# ROW_1 leaves one empty site between its inverter and its right end cap, which cuts its VDDL rail in two (the right VDDL stripe lies over both rows' right end caps)
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN row_gap ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 6240 15120 ) ;
ROW ROW_0 ts33_site 0 0 N DO 12 BY 1 STEP 480 0 ;
ROW ROW_1 ts33_site 0 7560 FS DO 13 BY 1 STEP 480 0 ;
COMPONENTS 6 ;
    - cap_0_left ts33_tap + SOURCE DIST + FIXED ( 0 0 ) N ;
    - cap_0_right ts33_tap + SOURCE DIST + FIXED ( 3840 0 ) FN ;
    - cap_1_left ts33_tap + SOURCE DIST + FIXED ( 0 7560 ) FS ;
    - cap_1_right ts33_tap + SOURCE DIST + FIXED ( 4320 7560 ) S ;
    - inv_0 ts33_inv_1 + PLACED ( 1920 0 ) N ;
    - inv_1 ts33_inv_1 + PLACED ( 1920 7560 ) FS ;
END COMPONENTS
SPECIALNETS 1 ;
    - VDDL ( * VDDL ) + USE POWER
      + ROUTED Metal2 440 + SHAPE STRIPE ( 960 0 ) ( 960 15120 )
      NEW Metal2 440 + SHAPE STRIPE ( 5040 0 ) ( 5040 15120 ) ;
END SPECIALNETS
END DESIGN
