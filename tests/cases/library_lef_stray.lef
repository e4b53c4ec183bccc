VERSION 5.7 ;
MACRO library_lef_stray
  CLASS CORE ;
  SIZE 0.480 BY 7.560 ;
  SITE ts33_site ;
END library_lef_stray
  SIZE 0.480 BY 7.560 ;
END LIBRARY
