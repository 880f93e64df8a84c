/* test input of tests/test_libread.py: an attribute given twice in one group */
library (x) {
  cell (a) {
    area : 1.0;
    area : 2.0;
  }
}
