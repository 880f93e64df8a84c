/* tesmo_slow_1p08V_125C: written by `tesmo char (make lib)` from the netlists of `signoff extract`;
   active view: the cells as they work with their footer on */
library (tesmo_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  voltage_map (VGND, 0);
  operating_conditions (tesmo_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : tesmo_slow_1p08V_125C;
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
    cell_leakage_power : 1517.01;
    leakage_power () {
      value : 2031.87;
      when : "!A";
    }
    leakage_power () {
      value : 1002.15;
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
      capacitance : 0.00303959;
      rise_capacitance : 0.00303937;
      fall_capacitance : 0.00303981;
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
            "0.0913618, 0.204278, 0.383356, 0.569769, 0.880339", \
            "0.126861, 0.239974, 0.419052, 0.605446, 0.916004", \
            "0.222745, 0.339149, 0.517986, 0.704333, 1.01488", \
            "0.308207, 0.435881, 0.613618, 0.799338, 1.10942", \
            "0.424666, 0.573311, 0.749975, 0.934884, 1.24391" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0280646, 0.163112, 0.417685, 0.684396, 1.12905", \
            "0.0282487, 0.16332, 0.41775, 0.68444, 1.12907", \
            "0.0394759, 0.164191, 0.417772, 0.684437, 1.12908", \
            "0.0571823, 0.170321, 0.418892, 0.684746, 1.12907", \
            "0.084886, 0.186275, 0.423937, 0.687411, 1.13041" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.101896, 0.237374, 0.450704, 0.672694, 1.04305", \
            "0.136644, 0.271975, 0.485387, 0.707405, 1.07778", \
            "0.230948, 0.36835, 0.581733, 0.803791, 1.17422", \
            "0.313871, 0.460864, 0.673128, 0.894668, 1.26478", \
            "0.421802, 0.586388, 0.79774, 1.01856, 1.38749" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.03198, 0.184608, 0.468153, 0.765725, 1.26334", \
            "0.032159, 0.184799, 0.468211, 0.765779, 1.26337", \
            "0.0416108, 0.185417, 0.468238, 0.765768, 1.26336", \
            "0.0589295, 0.191456, 0.469183, 0.765873, 1.26336", \
            "0.086315, 0.206137, 0.474381, 0.76859, 1.26451" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0101378, 0.0106178, 0.0106074, 0.0105967, 0.0105847", \
            "0.00998178, 0.010529, 0.0105348, 0.0105144, 0.0104948", \
            "0.0101042, 0.0103781, 0.0104703, 0.010479, 0.0104648", \
            "0.0107119, 0.0106395, 0.0106755, 0.0107112, 0.0106787", \
            "0.0123088, 0.0113286, 0.0113268, 0.0113085, 0.0112684" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.013758, 0.0150213, 0.0152067, 0.0152542, 0.0152856", \
            "0.0135844, 0.0147381, 0.0149821, 0.0150476, 0.0150908", \
            "0.0137246, 0.014436, 0.0148067, 0.0149335, 0.0150235", \
            "0.0143781, 0.014521, 0.0149081, 0.0150667, 0.0151886", \
            "0.0159952, 0.0151138, 0.015435, 0.015607, 0.0157522" \
          );
        }
      }
    }
  }
  cell (tesmo_foot1_hv) {
    area : 72.576;
    dont_use : true;
    switch_cell_type : coarse_grain;
    cell_leakage_power : 5.56193;
    leakage_power () {
      value : 2.46829;
      when : "!SLEEP";
    }
    leakage_power () {
      value : 8.65556;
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
      capacitance : 0.00171289;
      rise_capacitance : 0.00176033;
      fall_capacitance : 0.00166546;
      max_transition : 1.263;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (tesmo_foot1_lv) {
    area : 72.576;
    dont_use : true;
    switch_cell_type : coarse_grain;
    cell_leakage_power : 245.172;
    leakage_power () {
      value : 481.688;
      when : "!SLEEP";
    }
    leakage_power () {
      value : 8.65556;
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
      capacitance : 0.00169982;
      rise_capacitance : 0.00174092;
      fall_capacitance : 0.00165872;
      max_transition : 1.263;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
