/* test input of tests/test_libread.py: an attribute with no colon */
library (x) {
  time_unit "1ns";
}
