VERSION 5.7 ;
VERSION 5.8 ;
MACRO library_lef_version_twice
  CLASS CORE ;
  SIZE 0.480 BY 7.560 ;
  SITE ts33_site ;
END library_lef_version_twice
END LIBRARY
