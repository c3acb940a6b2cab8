# on the kit's 1.2 V site
VERSION 5.7 ;
MACRO other_site
  CLASS CORE ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END other_site
END LIBRARY
