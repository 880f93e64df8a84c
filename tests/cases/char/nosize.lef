# test input of tests/test_char.py: a macro without its SIZE line
VERSION 5.7 ;
MACRO tesmo_rbuf_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE CoreSite ;
END tesmo_rbuf_4
END LIBRARY
