VERSION 5.7 ;
MACRO library_lef_foreign_site
  CLASS CORE ;
  SIZE 0.480 BY 3.780 ;
  SITE CoreSite ;
END library_lef_foreign_site
END LIBRARY
