# a whole row cut off after SPECIALNETS, so that its NETS section and END DESIGN are lost
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN truncated ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 5760 7560 ) ;
ROW ROW_0 ts33_site 0 0 N DO 12 BY 1 STEP 480 0 ;
COMPONENTS 3 ;
    - cap_left ts33_tap + SOURCE DIST + FIXED ( 0 0 ) N ;
    - inv_0 ts33_inv_1 + PLACED ( 1920 0 ) N ;
    - cap_right ts33_tap + SOURCE DIST + FIXED ( 3840 0 ) FN ;
END COMPONENTS
SPECIALNETS 1 ;
    - VDDL ( * VDDL ) + USE POWER
      + ROUTED Metal2 440 + SHAPE STRIPE ( 960 0 ) ( 960 7560 ) ;
END SPECIALNETS
