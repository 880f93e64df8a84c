/* test input of tests/test_libread.py: two library groups */
library (x) {
}
library (y) {
}
