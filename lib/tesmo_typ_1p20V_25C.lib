/* tesmo_typ_1p20V_25C: written by `tesmo char (make lib)` from the netlists of `signoff extract`;
   active view: the cells as they work with their footer on */
library (tesmo_typ_1p20V_25C) {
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
  operating_conditions (tesmo_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tesmo_typ_1p20V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
    index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
  }
  lu_table_template (constraint_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.3294, 1.263");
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
    cell_leakage_power : 289.989;
    leakage_power () {
      value : 351.539;
      when : "!A";
    }
    leakage_power () {
      value : 228.439;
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
            "0.0582448, 0.130211, 0.24447, 0.363416, 0.561602", \
            "0.0930069, 0.164887, 0.279257, 0.398213, 0.596401", \
            "0.16591, 0.244362, 0.358023, 0.476774, 0.674782", \
            "0.225575, 0.313593, 0.426471, 0.544763, 0.742288", \
            "0.306469, 0.40995, 0.522703, 0.640091, 0.836887" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0174266, 0.104841, 0.269588, 0.44215, 0.729834", \
            "0.0178445, 0.104971, 0.2697, 0.442187, 0.729876", \
            "0.0313929, 0.107811, 0.270186, 0.442441, 0.729993", \
            "0.045185, 0.11513, 0.272133, 0.443393, 0.730457", \
            "0.066131, 0.131173, 0.277242, 0.446307, 0.732329" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0671836, 0.146078, 0.265084, 0.388544, 0.594266", \
            "0.100378, 0.179126, 0.298223, 0.421723, 0.627482", \
            "0.171675, 0.256415, 0.375096, 0.498406, 0.704008", \
            "0.227117, 0.320725, 0.439214, 0.562179, 0.767239", \
            "0.297183, 0.404345, 0.523369, 0.645556, 0.85012" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0200803, 0.105512, 0.263881, 0.430484, 0.70881", \
            "0.0202939, 0.105867, 0.264033, 0.430561, 0.708866", \
            "0.0330427, 0.109379, 0.264563, 0.43081, 0.70907", \
            "0.0468485, 0.117614, 0.2675, 0.432187, 0.709691", \
            "0.067591, 0.1331, 0.273752, 0.435995, 0.711931" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0126959, 0.0134874, 0.0135001, 0.0134852, 0.0134724", \
            "0.0125074, 0.0130877, 0.0132888, 0.0133052, 0.0133127", \
            "0.0134769, 0.0131476, 0.0134303, 0.0134934, 0.013495", \
            "0.0154278, 0.0141146, 0.0141201, 0.0141472, 0.0141884", \
            "0.0196934, 0.0165082, 0.0161634, 0.0160693, 0.0159413" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0172921, 0.0188497, 0.0191058, 0.0191708, 0.0192112", \
            "0.0171036, 0.0183926, 0.0187771, 0.0188888, 0.0189607", \
            "0.0182232, 0.0183776, 0.0188708, 0.0190583, 0.0191972", \
            "0.0203127, 0.0191229, 0.0195455, 0.0197561, 0.0199242", \
            "0.0246195, 0.0211821, 0.0213869, 0.0215725, 0.0217469" \
          );
        }
      }
    }
  }
  cell (tesmo_foot1_hv) {
    area : 72.576;
    dont_use : true;
    switch_cell_type : coarse_grain;
    cell_leakage_power : 0.0323022;
    leakage_power () {
      value : 0.0204898;
      when : "!SLEEP";
    }
    leakage_power () {
      value : 0.0441146;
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
    cell_leakage_power : 1409.57;
    leakage_power () {
      value : 2819.09;
      when : "!SLEEP";
    }
    leakage_power () {
      value : 0.0441146;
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
  cell (tesmo_cfglat_1) {
    area : 18.144;
    dont_use : true;
    cell_leakage_power : 236.769;
    leakage_power () {
      value : 220.086;
      when : "!D&!G&!Q";
    }
    leakage_power () {
      value : 249.137;
      when : "!D&!G&Q";
    }
    leakage_power () {
      value : 228.008;
      when : "D&!G&!Q";
    }
    leakage_power () {
      value : 224.916;
      when : "D&!G&Q";
    }
    leakage_power () {
      value : 246.819;
      when : "!D&G&!Q";
    }
    leakage_power () {
      value : 251.649;
      when : "D&G&Q";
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
    latch (IQ, IQN) {
      enable : "G";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.00159117;
      rise_capacitance : 0.00160927;
      fall_capacitance : 0.00157306;
      max_transition : 1.263;
      related_power_pin : VDD;
      related_ground_pin : VGND;
      timing () {
        related_pin : "G";
        timing_type : hold_falling;
        rise_constraint (constraint_3) {
          values ("-0.0797005, -0.27235, -0.579279");
        }
        fall_constraint (constraint_3) {
          values ("-0.0810897, -0.129928, -0.213546");
        }
      }
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint (constraint_3) {
          values ("0.123932, 0.428741, 1.23206");
        }
        fall_constraint (constraint_3) {
          values ("0.14559, 0.409548, 1.20401");
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.00383383;
      rise_capacitance : 0.00380959;
      fall_capacitance : 0.00385807;
      max_transition : 1.263;
      related_power_pin : VDD;
      related_ground_pin : VGND;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.72;
      related_power_pin : VDD;
      related_ground_pin : VGND;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.104498, 0.388242, 0.844207, 1.3199, 2.11266", \
            "0.133771, 0.417726, 0.873681, 1.34936, 2.14213", \
            "0.208505, 0.496673, 0.95261, 1.42824, 2.22096", \
            "0.277317, 0.576916, 1.03258, 1.50815, 2.30076", \
            "0.373232, 0.694757, 1.1502, 1.62532, 2.41778" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0292098, 0.388005, 1.04781, 1.73841, 2.88943", \
            "0.0292131, 0.38805, 1.04781, 1.73839, 2.88943", \
            "0.034577, 0.3881, 1.04778, 1.73846, 2.88953", \
            "0.0437163, 0.389322, 1.04791, 1.73846, 2.88955", \
            "0.058646, 0.392593, 1.04875, 1.73884, 2.88965" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.128198, 0.409238, 0.826873, 1.26245, 1.98876", \
            "0.153734, 0.434769, 0.8524, 1.28798, 2.01428", \
            "0.219472, 0.503615, 0.921311, 1.35691, 2.08321", \
            "0.279403, 0.574892, 0.992475, 1.42799, 2.15427", \
            "0.359999, 0.676025, 1.09389, 1.52919, 2.25509" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0332803, 0.337374, 0.898039, 1.48801, 2.47215", \
            "0.0332285, 0.337497, 0.898064, 1.48802, 2.47206", \
            "0.0375021, 0.337629, 0.898151, 1.48795, 2.47207", \
            "0.0453995, 0.339709, 0.898356, 1.48805, 2.47213", \
            "0.059152, 0.344503, 0.899677, 1.48867, 2.4724" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0128259, 0.0128762, 0.0128553, 0.0128476, 0.0128387", \
            "0.0127564, 0.0128558, 0.0128313, 0.0128212, 0.0128111", \
            "0.0127973, 0.0128581, 0.0128444, 0.0128319, 0.0128194", \
            "0.0131543, 0.0130397, 0.0130423, 0.0130262, 0.0130089", \
            "0.0142555, 0.0138015, 0.0137706, 0.0137437, 0.0137144" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0184963, 0.018835, 0.0188886, 0.0189502, 0.0189716", \
            "0.0184287, 0.0187627, 0.0188196, 0.0188824, 0.0189043", \
            "0.0184673, 0.0186908, 0.0187698, 0.018836, 0.0188617", \
            "0.0188298, 0.0188634, 0.0189528, 0.0190224, 0.0190528", \
            "0.0199423, 0.0195954, 0.019687, 0.0197216, 0.0197886" \
          );
        }
      }
      timing () {
        related_pin : "G";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0942387, 0.376787, 0.832455, 1.308, 2.10071", \
            "0.123604, 0.40665, 0.862334, 1.33788, 2.13057", \
            "0.199869, 0.489985, 0.945569, 1.42107, 2.21366", \
            "0.263586, 0.57063, 1.02571, 1.50104, 2.29351", \
            "0.349225, 0.686749, 1.14194, 1.61676, 2.40884" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0291675, 0.388132, 1.04779, 1.73846, 2.8895", \
            "0.0292038, 0.388141, 1.0478, 1.73845, 2.88941", \
            "0.039283, 0.388189, 1.04782, 1.73847, 2.88955", \
            "0.05233, 0.390338, 1.04783, 1.73848, 2.88952", \
            "0.071383, 0.39498, 1.04941, 1.73916, 2.88949" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.147847, 0.428824, 0.846494, 1.28208, 2.00841", \
            "0.178803, 0.459806, 0.877454, 1.31304, 2.03936", \
            "0.23398, 0.514602, 0.93227, 1.36786, 2.09417", \
            "0.28128, 0.561148, 0.978913, 1.41454, 2.1408", \
            "0.348169, 0.628872, 1.04566, 1.48129, 2.2076" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0332396, 0.337415, 0.898059, 1.48803, 2.47218", \
            "0.033266, 0.337538, 0.898079, 1.48802, 2.47213", \
            "0.032929, 0.33759, 0.898172, 1.48805, 2.47219", \
            "0.032974, 0.337039, 0.898292, 1.48814, 2.47226", \
            "0.033982, 0.336893, 0.897435, 1.48761, 2.47251" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0128575, 0.0125798, 0.0124797, 0.0124432, 0.0124163", \
            "0.0125451, 0.0123962, 0.0123057, 0.0122632, 0.0122303", \
            "0.0129778, 0.0127525, 0.0126584, 0.0126075, 0.012559", \
            "0.0141434, 0.0136901, 0.0135848, 0.0135194, 0.0134565", \
            "0.016913, 0.0160119, 0.0158082, 0.0157117, 0.0156176" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0169308, 0.0172557, 0.0173151, 0.0173791, 0.017402", \
            "0.0167061, 0.0170336, 0.0170914, 0.0171552, 0.0171775", \
            "0.0168595, 0.0171909, 0.0172486, 0.0173102, 0.0173328", \
            "0.0173348, 0.0176616, 0.0177227, 0.0177839, 0.0178058", \
            "0.0185188, 0.0188148, 0.0188835, 0.0189069, 0.0189692" \
          );
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.72;
      related_power_pin : VDD;
      related_ground_pin : VGND;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.212737, 0.474299, 0.92959, 1.40508, 2.1976", \
            "0.238209, 0.499792, 0.955077, 1.43058, 2.22315", \
            "0.307073, 0.568929, 1.0242, 1.49965, 2.29222", \
            "0.376511, 0.639327, 1.0944, 1.56983, 2.36239", \
            "0.473904, 0.738681, 1.19343, 1.66853, 2.46099" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0260619, 0.385643, 1.04735, 1.73794, 2.88908", \
            "0.0260822, 0.385692, 1.04735, 1.73794, 2.88904", \
            "0.0264738, 0.385735, 1.04732, 1.73799, 2.88905", \
            "0.0282132, 0.385791, 1.04736, 1.73796, 2.88893", \
            "0.03151, 0.385939, 1.04731, 1.73798, 2.88896" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.182093, 0.427234, 0.844447, 1.27988, 2.00607", \
            "0.21127, 0.456414, 0.873619, 1.30905, 2.03524", \
            "0.290388, 0.535748, 0.952973, 1.38841, 2.11458", \
            "0.37003, 0.616415, 1.03361, 1.46901, 2.1952", \
            "0.48524, 0.733806, 1.15107, 1.58642, 2.31237" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0237868, 0.331631, 0.89615, 1.48617, 2.47026", \
            "0.0237932, 0.331703, 0.896192, 1.48616, 2.47027", \
            "0.0242124, 0.331735, 0.896247, 1.4861, 2.47032", \
            "0.0257708, 0.331892, 0.89625, 1.48619, 2.47033", \
            "0.029066, 0.332167, 0.896347, 1.48606, 2.47021" \
          );
        }
      }
      timing () {
        related_pin : "G";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.232695, 0.493336, 0.94741, 1.42244, 2.21478", \
            "0.263654, 0.524388, 0.978477, 1.45351, 2.24583", \
            "0.318724, 0.579376, 1.03345, 1.50845, 2.30071", \
            "0.366179, 0.627091, 1.08111, 1.55601, 2.34818", \
            "0.433445, 0.694447, 1.14847, 1.6232, 2.41526" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.026346, 0.385655, 1.04732, 1.73798, 2.88907", \
            "0.026336, 0.385699, 1.04734, 1.73799, 2.88908", \
            "0.026286, 0.385709, 1.04734, 1.73792, 2.88908", \
            "0.026421, 0.38575, 1.04731, 1.738, 2.88908", \
            "0.026631, 0.385906, 1.04753, 1.73808, 2.88898" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.172512, 0.417701, 0.834923, 1.27038, 1.99656", \
            "0.201659, 0.44686, 0.864071, 1.29952, 2.0257", \
            "0.285967, 0.531526, 0.948773, 1.38423, 2.11041", \
            "0.366391, 0.613285, 1.03055, 1.466, 2.19219", \
            "0.477771, 0.728209, 1.1454, 1.58079, 2.30699" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0239507, 0.331637, 0.896168, 1.48616, 2.47037", \
            "0.0239695, 0.331751, 0.896209, 1.48616, 2.47035", \
            "0.024757, 0.331774, 0.896272, 1.48614, 2.47036", \
            "0.026994, 0.331893, 0.896262, 1.48619, 2.4704", \
            "0.031888, 0.332269, 0.896267, 1.48602, 2.47026" \
          );
        }
      }
    }
  }
}
