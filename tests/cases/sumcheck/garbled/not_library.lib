/* test input of tests/test_libread.py: a cell group where the library group must be */
cell (x) {
  area : 1.0;
}
