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
            "0.0582288, 0.130211, 0.244477, 0.363428, 0.561647", \
            "0.0930069, 0.164887, 0.279257, 0.398213, 0.596414", \
            "0.16591, 0.244362, 0.358023, 0.476774, 0.674782", \
            "0.225575, 0.313593, 0.426471, 0.544763, 0.742288", \
            "0.306469, 0.40995, 0.522703, 0.640091, 0.836887" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0173696, 0.104841, 0.269587, 0.442176, 0.729895", \
            "0.0178445, 0.104971, 0.2697, 0.442187, 0.729934", \
            "0.0313929, 0.107811, 0.270186, 0.442441, 0.729993", \
            "0.045185, 0.11513, 0.272133, 0.443393, 0.730457", \
            "0.066131, 0.131173, 0.277242, 0.446307, 0.732329" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0671646, 0.146078, 0.265074, 0.388555, 0.594284", \
            "0.100378, 0.179126, 0.298223, 0.421723, 0.62748", \
            "0.171675, 0.256415, 0.375096, 0.498406, 0.704008", \
            "0.227117, 0.320725, 0.439214, 0.562179, 0.767239", \
            "0.297183, 0.404345, 0.523369, 0.645556, 0.85012" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0200361, 0.105512, 0.263869, 0.430546, 0.708897", \
            "0.0202939, 0.105867, 0.264033, 0.430561, 0.708879", \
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
            "0.0126953, 0.0134874, 0.0135037, 0.0134756, 0.0134604", \
            "0.0125074, 0.0130877, 0.0132888, 0.0133052, 0.0133007", \
            "0.0134769, 0.0131476, 0.0134303, 0.0134934, 0.013495", \
            "0.0154278, 0.0141146, 0.0141201, 0.0141472, 0.0141884", \
            "0.0196934, 0.0165082, 0.0161634, 0.0160693, 0.0159413" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0172971, 0.0188497, 0.0191028, 0.0191705, 0.0192108", \
            "0.0171036, 0.0183926, 0.0187771, 0.0188888, 0.0189611", \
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
            "0.104433, 0.388236, 0.844215, 1.3199, 2.11266", \
            "0.133771, 0.417726, 0.87368, 1.34938, 2.14213", \
            "0.208505, 0.496673, 0.952583, 1.42827, 2.22095", \
            "0.277317, 0.576916, 1.03258, 1.50813, 2.30075", \
            "0.373232, 0.694757, 1.15018, 1.62532, 2.41778" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0289505, 0.388003, 1.04776, 1.73837, 2.88942", \
            "0.0292131, 0.38805, 1.04776, 1.73837, 2.88941", \
            "0.034577, 0.3881, 1.04783, 1.73841, 2.88954", \
            "0.0437163, 0.389322, 1.04791, 1.73849, 2.88956", \
            "0.058646, 0.392593, 1.04876, 1.73884, 2.88964" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.12813, 0.409244, 0.826893, 1.26246, 1.98875", \
            "0.153734, 0.434769, 0.852422, 1.28799, 2.01429", \
            "0.219472, 0.503615, 0.921322, 1.3569, 2.08321", \
            "0.279403, 0.574892, 0.992457, 1.42799, 2.15427", \
            "0.359999, 0.676025, 1.09384, 1.52899, 2.25508" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0330782, 0.337413, 0.898129, 1.48797, 2.47204", \
            "0.0332285, 0.337497, 0.898159, 1.48802, 2.47203", \
            "0.0375021, 0.337629, 0.898188, 1.488, 2.4721", \
            "0.0453995, 0.339709, 0.898395, 1.4881, 2.47219", \
            "0.059152, 0.344503, 0.899693, 1.48882, 2.4724" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0128139, 0.0128705, 0.012849, 0.0128407, 0.012834", \
            "0.0127564, 0.0128501, 0.012825, 0.0128155, 0.0128052", \
            "0.0127973, 0.0128536, 0.0128393, 0.0128262, 0.0128135", \
            "0.0131543, 0.0130479, 0.0130372, 0.0130217, 0.0130042", \
            "0.0142555, 0.013806, 0.0137665, 0.013739, 0.0137095" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0184895, 0.0188444, 0.018912, 0.0189363, 0.0189574", \
            "0.0184287, 0.018772, 0.0188438, 0.0188695, 0.0188908", \
            "0.0184673, 0.0186995, 0.0187917, 0.0188228, 0.0188483", \
            "0.0188298, 0.0188717, 0.0189732, 0.01901, 0.0190397", \
            "0.0199423, 0.019603, 0.0197057, 0.0197431, 0.0197762" \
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
            "0.0941934, 0.376787, 0.832443, 1.30801, 2.10071", \
            "0.123604, 0.40665, 0.862343, 1.33791, 2.13057", \
            "0.199869, 0.489985, 0.945575, 1.42107, 2.21369", \
            "0.263586, 0.57063, 1.02571, 1.50106, 2.29351", \
            "0.349225, 0.686749, 1.14192, 1.61677, 2.40884" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0289988, 0.388147, 1.04782, 1.73845, 2.88949", \
            "0.0292038, 0.388141, 1.04776, 1.73835, 2.88939", \
            "0.039283, 0.388189, 1.04779, 1.73844, 2.88942", \
            "0.05233, 0.390338, 1.04789, 1.73843, 2.88954", \
            "0.071383, 0.39498, 1.04947, 1.73913, 2.88948" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.147786, 0.428832, 0.846519, 1.28209, 2.0084", \
            "0.178803, 0.459806, 0.877467, 1.31304, 2.03936", \
            "0.23398, 0.514602, 0.932272, 1.36785, 2.09416", \
            "0.28128, 0.561148, 0.978899, 1.41452, 2.1408", \
            "0.348169, 0.628872, 1.04561, 1.48119, 2.2076" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0330754, 0.337455, 0.898202, 1.48799, 2.47216", \
            "0.033266, 0.337538, 0.898198, 1.48806, 2.47215", \
            "0.032929, 0.33759, 0.898202, 1.48801, 2.47223", \
            "0.032974, 0.337039, 0.898382, 1.48816, 2.47225", \
            "0.033982, 0.336893, 0.897478, 1.48777, 2.47252" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.012848, 0.0125741, 0.0124746, 0.0124375, 0.0124104", \
            "0.0125451, 0.0123917, 0.0122994, 0.0122587, 0.0122244", \
            "0.0129778, 0.012748, 0.0126533, 0.0126006, 0.0125543", \
            "0.0141434, 0.0136983, 0.0135796, 0.0135137, 0.0134518", \
            "0.016913, 0.016014, 0.0158053, 0.015707, 0.0156127" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0169256, 0.0172648, 0.0173384, 0.0173663, 0.017389", \
            "0.0167061, 0.0170421, 0.0171148, 0.0171419, 0.0171641", \
            "0.0168595, 0.0171991, 0.0172707, 0.0172969, 0.0173202", \
            "0.0173348, 0.0176693, 0.017743, 0.0177702, 0.0177931", \
            "0.0185188, 0.0188222, 0.0189032, 0.0189319, 0.0189567" \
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
            "0.212732, 0.474299, 0.929602, 1.40508, 2.1976", \
            "0.238209, 0.499792, 0.955094, 1.43058, 2.22313", \
            "0.307073, 0.568929, 1.02421, 1.49966, 2.29221", \
            "0.376511, 0.639327, 1.09442, 1.56981, 2.36239", \
            "0.473904, 0.738681, 1.19343, 1.66853, 2.46099" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0259955, 0.385656, 1.04732, 1.7379, 2.88908", \
            "0.0260822, 0.385692, 1.04731, 1.7379, 2.88907", \
            "0.0264738, 0.385735, 1.0473, 1.73795, 2.88906", \
            "0.0282132, 0.385791, 1.04729, 1.73799, 2.88891", \
            "0.03151, 0.385939, 1.04729, 1.73798, 2.88896" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.182064, 0.427236, 0.844474, 1.2799, 2.00607", \
            "0.21127, 0.456414, 0.873642, 1.30906, 2.03524", \
            "0.290388, 0.535748, 0.952973, 1.38841, 2.11458", \
            "0.37003, 0.616415, 1.0336, 1.46901, 2.1952", \
            "0.48524, 0.733806, 1.15102, 1.58621, 2.31237" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0236992, 0.331654, 0.896298, 1.48619, 2.47028", \
            "0.0237932, 0.331703, 0.896294, 1.48611, 2.4703", \
            "0.0242124, 0.331735, 0.896272, 1.48619, 2.47033", \
            "0.0257708, 0.331892, 0.896303, 1.48616, 2.47034", \
            "0.029066, 0.332167, 0.896392, 1.48619, 2.47021" \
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
            "0.232689, 0.493339, 0.947416, 1.42243, 2.21479", \
            "0.263654, 0.524388, 0.978471, 1.45352, 2.24583", \
            "0.318724, 0.579376, 1.03344, 1.50845, 2.30071", \
            "0.366179, 0.627091, 1.08109, 1.55602, 2.34819", \
            "0.433445, 0.694447, 1.14846, 1.62321, 2.41527" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0263059, 0.38564, 1.04729, 1.738, 2.88906", \
            "0.026336, 0.385699, 1.04733, 1.73798, 2.88908", \
            "0.026286, 0.385709, 1.04736, 1.73798, 2.88908", \
            "0.026421, 0.38575, 1.04736, 1.73799, 2.88908", \
            "0.026631, 0.385906, 1.04754, 1.73809, 2.88902" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.172497, 0.417703, 0.834947, 1.27038, 1.99656", \
            "0.201659, 0.44686, 0.864087, 1.29952, 2.0257", \
            "0.285967, 0.531526, 0.948773, 1.38423, 2.11039", \
            "0.366391, 0.613285, 1.03055, 1.46601, 2.19217", \
            "0.477771, 0.728209, 1.14538, 1.58081, 2.30699" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0239164, 0.331666, 0.896308, 1.48616, 2.47037", \
            "0.0239695, 0.331751, 0.896305, 1.48615, 2.47026", \
            "0.024757, 0.331774, 0.896289, 1.48621, 2.47037", \
            "0.026994, 0.331893, 0.896304, 1.48618, 2.47038", \
            "0.031888, 0.332269, 0.896268, 1.48619, 2.47027" \
          );
        }
      }
    }
  }
}
