/* test input of tests/test_libread.py: arguments not closed */
library (x) {
  cell (a {
  }
}
