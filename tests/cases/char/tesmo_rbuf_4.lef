# test input of tests/test_char.py: the size of a gated slice
VERSION 5.7 ;
MACRO tesmo_rbuf_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.780 ;
  SITE CoreSite ;
END tesmo_rbuf_4
END LIBRARY
