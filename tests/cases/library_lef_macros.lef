VERSION 5.7 ;
MACRO library_lef_macros
  CLASS CORE ;
  SIZE 0.480 BY 7.560 ;
  SITE ts33_site ;
END library_lef_macros
MACRO library_lef_extra
  CLASS CORE ;
  SIZE 0.480 BY 7.560 ;
  SITE ts33_site ;
END library_lef_extra
END LIBRARY
