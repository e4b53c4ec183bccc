# ROW_1 holds an inverter and no tap at all
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tap_none ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 5760 15120 ) ;
ROW ROW_0 ts33_site 0 0 N DO 12 BY 1 STEP 480 0 ;
ROW ROW_1 ts33_site 0 7560 FS DO 12 BY 1 STEP 480 0 ;
COMPONENTS 4 ;
    - cap_left ts33_tap + SOURCE DIST + FIXED ( 0 0 ) N ;
    - cap_right ts33_tap + SOURCE DIST + FIXED ( 3840 0 ) FN ;
    - inv_0 ts33_inv_1 + PLACED ( 1920 0 ) N ;
    - inv_1 ts33_inv_1 + PLACED ( 1920 7560 ) FS ;
END COMPONENTS
SPECIALNETS 1 ;
    - VDDL ( * VDDL ) + USE POWER
      + ROUTED Metal2 440 + SHAPE STRIPE ( 960 0 ) ( 960 7560 ) ;
END SPECIALNETS
END DESIGN
