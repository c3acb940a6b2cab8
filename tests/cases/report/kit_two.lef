# two macros in the form of the kit's LEF
VERSION 5.8 ;
MACRO cell_a
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
END cell_a
MACRO cell_b
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.4 BY 3.78 ;
END cell_b
END LIBRARY
