# a macro whose SIZE is no number
VERSION 5.8 ;
MACRO cell_a
  CLASS CORE ;
  SIZE wide BY 3.78 ;
END cell_a
END LIBRARY
