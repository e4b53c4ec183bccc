VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ts33_site
  CLASS CORE ;
  SIZE 0.48 BY 7.56 ;
END ts33_site

MACRO library_lef_site_macro
  CLASS CORE ;
  SIZE 0.480 BY 7.560 ;
  SITE ts33_site ;
END library_lef_site_macro

END LIBRARY
