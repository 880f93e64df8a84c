# test input of tests/test_char.py: the size of a footer slice
VERSION 5.7 ;
MACRO tesmo_foot1_hv
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 19.200 BY 3.780 ;
  SITE CoreSite ;
END tesmo_foot1_hv
END LIBRARY
