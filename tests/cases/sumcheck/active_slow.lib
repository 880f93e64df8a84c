/* test input of tests/test_sumcheck.py: an active view at the slow corner */
library (tesmo_slow_1p08V_125C) {
  delay_model : table_lookup;
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  cell (tesmo_rbuf_4) {
    area : 14.5152;
    cell_leakage_power : 1400.0;
    leakage_power () { value : 1912.4; when : "!A"; }
    leakage_power () { value : 887.6; when : "A"; }
    pg_pin (VGND) { pg_type : internal_ground; }
    pin (A) { direction : input; capacitance : 0.0021; }
    pin (X) { direction : output; function : "A"; }
  }
  cell (tesmo_foot1_hv) {
    area : 19.3536;
    switch_cell_type : coarse_grain;
    cell_leakage_power : 53.4;
    leakage_power () { value : 45.6; when : "!SLEEP"; }
    leakage_power () { value : 61.2; when : "SLEEP"; }
    pg_pin (VGND) { pg_type : internal_ground; }
    pin (SLEEP) { direction : input; switch_pin : true; capacitance : 0.0012; }
  }
}
