/* test input of tests/test_sumcheck.py: a sleep view at the slow corner, in nW */
library (tesmo_slow_1p08V_125C_sleep) {
  delay_model : table_lookup;
  leakage_power_unit : "1nW";
  time_unit : "1ns";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  cell (tesmo_rbuf_4) {
    area : 14.5152;
    cell_leakage_power : 0.0036;
    leakage_power () { value : 0.0063; when : "!A"; }
    leakage_power () { value : 0.0009; when : "A"; }
    pg_pin (VGND) { pg_type : internal_ground; }
    pin (A) { direction : input; capacitance : 0.0021; }
    pin (X) { direction : output; function : "A"; }
  }
  cell (tesmo_foot1_hv) {
    area : 19.3536;
    switch_cell_type : coarse_grain;
    cell_leakage_power : 0.0871;
    leakage_power () { value : 0.0871; when : "SLEEP"; }
    pg_pin (VGND) { pg_type : internal_ground; }
    pin (SLEEP) { direction : input; switch_pin : true; capacitance : 0.0012; }
  }
}
