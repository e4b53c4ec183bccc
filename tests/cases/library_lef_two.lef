VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO library_lef_two
  CLASS CORE SPACER ;
  SIZE 0.480 BY 7.560 ;
  SITE ts33_site ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.480 0.220 ;
    END
  END VSS
END library_lef_two

END LIBRARY
