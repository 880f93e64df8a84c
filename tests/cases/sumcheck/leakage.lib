/* test input of tests/test_libread.py: leakage lookups, one cell a case */
library (leakage) {
  leakage_power_unit : "1pW";
  cell (buf_states) {
    cell_leakage_power : 290.0;
    leakage_power () { value : 351.6; when : "!A"; }
    leakage_power () { value : 228.5; when : "A"; }
    pin (A) { direction : input; }
    pin (X) { direction : output; function : "A"; }
  }
  cell (two_match) {
    cell_leakage_power : 15.0;
    leakage_power () { value : 10.0; when : "A"; }
    leakage_power () { value : 20.0; when : "A|B"; }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
  }
  cell (fallback) {
    cell_leakage_power : 7.5;
    leakage_power () { value : 5.0; when : "A&B"; }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
  }
  cell (no_value) {
    cell_leakage_power : 4.0;
    leakage_power () { when : "A"; }
    pin (A) { direction : input; }
  }
  cell (no_figure) {
    leakage_power () { value : 3.0; when : "A"; }
    pin (A) { direction : input; }
  }
}
