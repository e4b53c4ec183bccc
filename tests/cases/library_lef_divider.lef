VERSION 5.7 ;
DIVIDERCHAR "|" ;
MACRO library_lef_divider
  CLASS CORE ;
  SIZE 0.480 BY 7.560 ;
  SITE ts33_site ;
END library_lef_divider
END LIBRARY
