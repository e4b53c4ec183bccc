VERSION 5.7 ;
BUSBITCHARS "[]" ;

SITE ts33_site
  CLASS CORE ;
  SIZE 0.48 BY 7.56 ;
END ts33_site

END LIBRARY
