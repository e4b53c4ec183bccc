VERSION 5.7 ;
MACRO library_lef_truncated
  CLASS CORE ;
  SIZE 0.480 BY 7.560 ;
  SITE ts33_site ;
  PIN VSS
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.480 0.220 ;
    END
