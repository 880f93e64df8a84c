/* tesmo_typ_1p20V_25C_sleep: written by `tesmo char (make lib)` from the netlists of `signoff extract`;
   sleep view: the active view with the sleep leakage, where a gated slice carries only the power that bypasses its footer and a footer slice its own off power at VGND = VDD and its driver's */
library (tesmo_typ_1p20V_25C_sleep) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_max_capacitance : 0.72;
  default_max_transition : 1.263;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VGND, 0);
  operating_conditions (tesmo_typ_1p20V_25C_sleep) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tesmo_typ_1p20V_25C_sleep;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
    index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
    index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
  }
  cell (tesmo_rbuf_4) {
    area : 14.5152;
    dont_use : true;
    cell_leakage_power : 9.83059;
    leakage_power () {
      value : 19.6528;
      when : "!A";
    }
    leakage_power () {
      value : 0.00836477;
      when : "A";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pin (A) {
      direction : input;
      capacitance : 0.00315768;
      rise_capacitance : 0.00315734;
      fall_capacitance : 0.00315802;
      max_transition : 1.263;
      related_power_pin : VDD;
      related_ground_pin : VGND;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.72;
      related_power_pin : VDD;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0582288, 0.130127, 0.244415, 0.363379, 0.561569", \
            "0.0930069, 0.164886, 0.279246, 0.398207, 0.596395", \
            "0.165911, 0.244337, 0.35802, 0.476728, 0.674757", \
            "0.22557, 0.313603, 0.426471, 0.544785, 0.742248", \
            "0.306473, 0.409886, 0.522637, 0.640086, 0.837002" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0173696, 0.104781, 0.269564, 0.442132, 0.729825", \
            "0.0178443, 0.105024, 0.269661, 0.442203, 0.729859", \
            "0.0313683, 0.10792, 0.270065, 0.442237, 0.729872", \
            "0.0451338, 0.115021, 0.272048, 0.443254, 0.730297", \
            "0.066106, 0.130828, 0.277122, 0.446093, 0.732089" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0671646, 0.146016, 0.265037, 0.388501, 0.594224", \
            "0.100378, 0.179115, 0.298226, 0.421732, 0.627478", \
            "0.17168, 0.256415, 0.375076, 0.498351, 0.703989", \
            "0.227114, 0.320672, 0.439274, 0.562276, 0.767271", \
            "0.297207, 0.404278, 0.523225, 0.645465, 0.850137" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0200361, 0.10547, 0.263851, 0.430472, 0.708797", \
            "0.0202749, 0.105788, 0.263996, 0.430547, 0.708856", \
            "0.0330354, 0.109238, 0.264459, 0.430602, 0.708851", \
            "0.0468619, 0.117269, 0.267349, 0.432004, 0.709387", \
            "0.067475, 0.132692, 0.273487, 0.43573, 0.711802" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0126953, 0.0134355, 0.0134611, 0.0134577, 0.0134514", \
            "0.0125074, 0.0131151, 0.0132966, 0.0133077, 0.0133122", \
            "0.0134764, 0.0132001, 0.0134909, 0.0135404, 0.0135652", \
            "0.0154274, 0.0141876, 0.0141795, 0.0142122, 0.0142371", \
            "0.0196933, 0.0164144, 0.0162467, 0.0161306, 0.0160631" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0172971, 0.0188587, 0.019114, 0.0191779, 0.0192176", \
            "0.0171023, 0.0183925, 0.0187776, 0.0188896, 0.018962", \
            "0.0182231, 0.018378, 0.0188703, 0.0190594, 0.0191971", \
            "0.0203123, 0.019125, 0.0195524, 0.0197607, 0.0199322", \
            "0.0246217, 0.0211773, 0.0213862, 0.0215734, 0.0217508" \
          );
        }
      }
    }
  }
  cell (tesmo_foot1_hv) {
    area : 72.576;
    dont_use : true;
    switch_cell_type : coarse_grain;
    cell_leakage_power : 0.397037;
    leakage_power () {
      value : 0.397037;
      when : "SLEEP";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : internal_ground;
      pg_function : "VSS";
      switch_function : "SLEEP";
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
      capacitance : 0.00186529;
      rise_capacitance : 0.00194993;
      fall_capacitance : 0.00178066;
      max_transition : 1.263;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (tesmo_foot1_lv) {
    area : 72.576;
    dont_use : true;
    switch_cell_type : coarse_grain;
    cell_leakage_power : 2674.84;
    leakage_power () {
      value : 2674.84;
      when : "SLEEP";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : internal_ground;
      pg_function : "VSS";
      switch_function : "SLEEP";
    }
    pin (SLEEP) {
      direction : input;
      switch_pin : true;
      capacitance : 0.00179147;
      rise_capacitance : 0.00186734;
      fall_capacitance : 0.0017156;
      max_transition : 1.263;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
