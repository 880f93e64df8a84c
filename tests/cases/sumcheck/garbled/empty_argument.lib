/* test input of tests/test_libread.py: an empty argument */
library (x) {
  cell (a,) {
  }
}
