/* test input of tests/test_specify.py: a cell_fall table whose middle load is not the grid's */
library (specify_off_load) {
  time_unit : "1ns";
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
    index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
  }
  cell (tesmo_rbuf_4) {
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          values ( \
            "0.2000, 0.2060, 0.2120, 0.2180, 0.2240", \
            "0.3000, 0.3060, 0.3120, 0.3180, 0.3240", \
            "0.4000, 0.4060, 0.4120, 0.4180, 0.4240", \
            "0.5000, 0.5060, 0.5120, 0.5180, 0.5240", \
            "0.6000, 0.6060, 0.6120, 0.6180, 0.6240" \
          );
        }
        cell_fall (delay_5x5) {
          index_2 ("0.001, 0.0936, 0.26, 0.432, 0.72");
          values ( \
            "0.2000, 0.2035, 0.2070, 0.2105, 0.2140", \
            "0.2900, 0.2935, 0.2970, 0.3005, 0.3040", \
            "0.3800, 0.3835, 0.3870, 0.3905, 0.3940", \
            "0.4700, 0.4735, 0.4770, 0.4805, 0.4840", \
            "0.5600, 0.5635, 0.5670, 0.5705, 0.5740" \
          );
        }
      }
    }
  }
}
