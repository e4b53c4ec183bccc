# a whole row of end caps and fill, with no other cell whose distance to a tap could be measured, and a VDDL stripe over each end cap
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN taps_fill ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 5760 7560 ) ;
ROW ROW_0 ts33_site 0 0 N DO 12 BY 1 STEP 480 0 ;
COMPONENTS 5 ;
    - cap_left ts33_tap + SOURCE DIST + FIXED ( 0 0 ) N ;
    - fill_0 ts33_fill_2 + SOURCE DIST + PLACED ( 1920 0 ) N ;
    - fill_1 ts33_fill_1 + SOURCE DIST + PLACED ( 2880 0 ) N ;
    - fill_2 ts33_fill_1 + SOURCE DIST + PLACED ( 3360 0 ) N ;
    - cap_right ts33_tap + SOURCE DIST + FIXED ( 3840 0 ) FN ;
END COMPONENTS
SPECIALNETS 1 ;
    - VDDL ( * VDDL ) + USE POWER
      + ROUTED Metal2 440 + SHAPE STRIPE ( 960 0 ) ( 960 7560 )
      NEW Metal2 440 + SHAPE STRIPE ( 4800 0 ) ( 4800 7560 ) ;
END SPECIALNETS
END DESIGN
