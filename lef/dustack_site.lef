# Written by dustack-gen from the row template
VERSION 5.8 ;

SITE dustack_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 9.66 ;
END dustack_site

END LIBRARY
