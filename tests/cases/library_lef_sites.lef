VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ts33_site
  CLASS CORE ;
  SIZE 0.48 BY 7.56 ;
END ts33_site

SITE ts33_wide
  CLASS CORE ;
  SIZE 0.96 BY 7.56 ;
END ts33_wide

END LIBRARY
