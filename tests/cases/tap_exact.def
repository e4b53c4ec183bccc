# an inverter whose right edge is exactly 18.0 um from the left end cap, the nearer of the row's two taps, which is within the limit
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 49920 7560 ) ;
ROW ROW_0 ts33_site 0 0 N DO 104 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - cap_left ts33_tap + SOURCE DIST + FIXED ( 0 0 ) N ;
    - cap_right ts33_tap + SOURCE DIST + FIXED ( 48000 0 ) FN ;
    - inv_0 ts33_inv_1 + PLACED ( 18000 0 ) N ;
END COMPONENTS
SPECIALNETS 1 ;
    - VDDL ( * VDDL ) + USE POWER
      + ROUTED Metal2 440 + SHAPE STRIPE ( 960 0 ) ( 960 7560 )
      NEW Metal2 440 + SHAPE STRIPE ( 48960 0 ) ( 48960 7560 ) ;
END SPECIALNETS
END DESIGN
