# a LEF with no macro
VERSION 5.8 ;
END LIBRARY
