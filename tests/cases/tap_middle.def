# an inverter across the middle of the space between two taps, where it is 17.28 um from both, though its edges are 16.32 um away
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN tap_middle ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 38400 7560 ) ;
ROW ROW_0 ts33_site 0 0 N DO 80 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - cap_left ts33_tap + SOURCE DIST + FIXED ( 0 0 ) N ;
    - cap_right ts33_tap + SOURCE DIST + FIXED ( 36480 0 ) FN ;
    - inv_0 ts33_inv_1 + PLACED ( 18240 0 ) N ;
END COMPONENTS
SPECIALNETS 1 ;
    - VDDL ( * VDDL ) + USE POWER
      + ROUTED Metal2 440 + SHAPE STRIPE ( 960 0 ) ( 960 7560 ) ;
END SPECIALNETS
END DESIGN
