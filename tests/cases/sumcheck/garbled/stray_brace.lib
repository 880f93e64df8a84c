/* test input of tests/test_libread.py: a stray closing brace */
library (x) {
  time_unit : "1ns";
}
}
