/* test input of tests/test_libread.py: the Liberty syntax the reader takes */
library (syntax) {
  /* a comment
     over two lines */
  leakage_power_unit : "1pW" ;
  time_unit : 1ns
  capacitive_load_unit (1, pf);
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0.0);
  comment : "a string with ; and { } inside";
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.001, 0.01");
  }
  cell (buf) {
    area : \
      14.5152;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          values ("1.1, 1.2", \
                  "2.1, 2.2", \
                  "3.1, 3.2");
        }
        cell_fall (delay_3x2) {
          index_1 ("0.5, 0.6, 0.7");
          index_2 ("0.003, 0.03");
          values ( \
            "4.1, 4.2", \
            "5.1, 5.2", \
            "6.1, 6.2" \
          );
        }
        rise_transition (delay_3x2) {
          values ("1.1, 1.2", "2.1, 2.2");
        }
        fall_transition (delay_9x9) {
          values ("1.1, 1.2", "2.1, 2.2", "3.1, 3.2");
        }
      }
      timing () {
        related_pin : "A";
        when : "!A";
        cell_rise (scalar) { values ("0.25"); }
      }
    }
  }
  cell (ram) {
    bus (ADDR) {
      bus_type : addr4;
      pin (ADDR[3:0]) { direction : input; }
    }
  }
}
