/* test input of tests/test_specify.py: a library whose cell group is not closed */
library (specify_garbled) {
  time_unit : "1ns";
  cell (tesmo_rbuf_4) {
    pin (X) {
      direction : output;
    }
}
