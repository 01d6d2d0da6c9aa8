VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE iface_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 11.34 ;
END iface_site

END LIBRARY
