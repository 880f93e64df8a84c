/* test input of tests/test_libread.py: an attribute with no value */
library (x) {
  time_unit : ;
}
