VERSION 5.7 ;
MACRO library_lef_siteless
  CLASS CORE ;
  SIZE 0.480 BY 7.560 ;
END library_lef_siteless
END LIBRARY
