# two rows and a VDDL stripe over both, and an empty COMPONENTS section
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN empty ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 5760 15120 ) ;
ROW ROW_0 ts33_site 0 0 N DO 12 BY 1 STEP 480 0 ;
ROW ROW_1 ts33_site 0 7560 FS DO 12 BY 1 STEP 480 0 ;
COMPONENTS 0 ;
END COMPONENTS
SPECIALNETS 1 ;
    - VDDL ( * VDDL ) + USE POWER
      + ROUTED Metal2 440 + SHAPE STRIPE ( 960 0 ) ( 960 15120 ) ;
END SPECIALNETS
END DESIGN
