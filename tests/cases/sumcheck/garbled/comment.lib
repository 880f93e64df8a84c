/* test input of tests/test_libread.py: a comment not closed */
library (x) {
  /* time_unit : "1ns";
}
