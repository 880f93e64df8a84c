/* tesmo_slow_1p08V_125C_sleep: written by `tesmo char (make lib)` from the netlists of `signoff extract`;
   sleep view: the active view with the sleep leakage, where a gated slice carries only the power that bypasses its footer and a footer slice its own off power at VGND = VDD and its driver's */
library (tesmo_slow_1p08V_125C_sleep) {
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
  operating_conditions (tesmo_slow_1p08V_125C_sleep) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : tesmo_slow_1p08V_125C_sleep;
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
    cell_leakage_power : 7.12835;
    leakage_power () {
      value : 9.99325;
      when : "!A";
    }
    leakage_power () {
      value : 4.26344;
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
            "0.0914277, 0.204359, 0.38341, 0.569821, 0.880388", \
            "0.126856, 0.23998, 0.419052, 0.605463, 0.915998", \
            "0.222742, 0.339115, 0.518003, 0.704361, 1.01488", \
            "0.308193, 0.435923, 0.613625, 0.799285, 1.10935", \
            "0.424692, 0.573391, 0.75013, 0.934991, 1.24392" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0282461, 0.163139, 0.417699, 0.684407, 1.12906", \
            "0.0282509, 0.163294, 0.41776, 0.684457, 1.12909", \
            "0.0394074, 0.16419, 0.417903, 0.684561, 1.12925", \
            "0.0572171, 0.17059, 0.418998, 0.684881, 1.12921", \
            "0.084897, 0.186515, 0.424056, 0.687487, 1.13058" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.101966, 0.237415, 0.450735, 0.672723, 1.04308", \
            "0.136643, 0.27196, 0.485378, 0.707394, 1.07778", \
            "0.230947, 0.368339, 0.581663, 0.803726, 1.17417", \
            "0.313869, 0.460968, 0.673252, 0.894743, 1.26476", \
            "0.421802, 0.586454, 0.797948, 1.01882, 1.38769" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0321562, 0.18464, 0.468171, 0.765738, 1.26334", \
            "0.0321555, 0.184829, 0.468252, 0.765784, 1.26337", \
            "0.0416087, 0.185448, 0.468363, 0.765852, 1.26354", \
            "0.0588847, 0.191499, 0.469314, 0.766018, 1.26348", \
            "0.086289, 0.206304, 0.47444, 0.768692, 1.26468" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.010155, 0.0106688, 0.0106543, 0.0106299, 0.0106165", \
            "0.00998137, 0.0105239, 0.0105374, 0.0105184, 0.0104964", \
            "0.0101029, 0.0103578, 0.0104664, 0.010469, 0.0104546", \
            "0.0107121, 0.0106354, 0.0106576, 0.010671, 0.0106587", \
            "0.0123096, 0.0113537, 0.011324, 0.0112888, 0.0112441" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.013766, 0.0150191, 0.0152027, 0.0152503, 0.0152798", \
            "0.0135846, 0.0147378, 0.0149802, 0.0150444, 0.0150844", \
            "0.0137247, 0.014433, 0.0148011, 0.0149267, 0.0150158", \
            "0.0143784, 0.0145203, 0.0149062, 0.0150614, 0.0151801", \
            "0.0159955, 0.0151151, 0.0154361, 0.0156062, 0.015749" \
          );
        }
      }
    }
  }
  cell (tesmo_foot1_hv) {
    area : 72.576;
    dont_use : true;
    switch_cell_type : coarse_grain;
    cell_leakage_power : 87.2559;
    leakage_power () {
      value : 87.2559;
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
    cell_leakage_power : 18604.1;
    leakage_power () {
      value : 18604.1;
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
  cell (tesmo_cfglat_1) {
    area : 18.144;
    dont_use : true;
    cell_leakage_power : 9.07032;
    leakage_power () {
      value : 13.237;
      when : "!D&!G";
    }
    leakage_power () {
      value : 7.67834;
      when : "!D&G";
    }
    leakage_power () {
      value : 10.7196;
      when : "D&!G";
    }
    leakage_power () {
      value : 4.64633;
      when : "D&G";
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
      capacitance : 0.00153548;
      rise_capacitance : 0.0015534;
      fall_capacitance : 0.00151756;
      max_transition : 1.263;
      related_power_pin : VDD;
      related_ground_pin : VGND;
      timing () {
        related_pin : "G";
        timing_type : hold_falling;
        rise_constraint (constraint_3) {
          values ("-0.127315, -0.35882, -0.773467");
        }
        fall_constraint (constraint_3) {
          values ("-0.126869, -0.178752, -0.304536");
        }
      }
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint (constraint_3) {
          values ("0.200362, 0.511131, 1.39372");
        }
        fall_constraint (constraint_3) {
          values ("0.226047, 0.466676, 1.30058");
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      capacitance : 0.0035618;
      rise_capacitance : 0.00336793;
      fall_capacitance : 0.00375568;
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
            "0.171016, 0.620002, 1.33455, 2.07999, 3.32231", \
            "0.20321, 0.652447, 1.36694, 2.11234, 3.35466", \
            "0.293725, 0.743822, 1.45831, 2.20372, 3.44602", \
            "0.393173, 0.852328, 1.56663, 2.31202, 3.55427", \
            "0.538129, 1.02213, 1.73585, 2.48093, 3.72302" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0477465, 0.601671, 1.62095, 2.68841, 4.46754", \
            "0.0479376, 0.601665, 1.62093, 2.6884, 4.46753", \
            "0.049363, 0.601604, 1.62094, 2.68838, 4.46747", \
            "0.059401, 0.601804, 1.62094, 2.68842, 4.46755", \
            "0.078188, 0.604774, 1.6213, 2.68844, 4.46759" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.199813, 0.677068, 1.40461, 2.16404, 3.43124", \
            "0.229288, 0.706413, 1.43396, 2.1934, 3.46056", \
            "0.308555, 0.785907, 1.51359, 2.27305, 3.54026", \
            "0.395273, 0.880186, 1.6077, 2.36714, 3.63435", \
            "0.516643, 1.02436, 1.75148, 2.51074, 3.77784" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0539267, 0.579938, 1.55141, 2.57201, 4.27613", \
            "0.0542308, 0.579936, 1.5514, 2.572, 4.27604", \
            "0.0549418, 0.579923, 1.55141, 2.57199, 4.27613", \
            "0.0639072, 0.580322, 1.5514, 2.57198, 4.27611", \
            "0.080818, 0.584187, 1.55196, 2.57218, 4.27621" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0103269, 0.0103177, 0.0102968, 0.0102905, 0.0102878", \
            "0.0102902, 0.0103111, 0.0102805, 0.0102731, 0.0102682", \
            "0.0102345, 0.0103032, 0.0102737, 0.0102598, 0.0102506", \
            "0.010284, 0.0103265, 0.0102981, 0.010282, 0.0102696", \
            "0.0105643, 0.0104909, 0.0104625, 0.0104432, 0.0104253" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0147134, 0.0150398, 0.0150991, 0.01512, 0.0151348", \
            "0.0146809, 0.0150026, 0.0150626, 0.0150836, 0.0150991", \
            "0.0146253, 0.014921, 0.0149929, 0.0150172, 0.0150352", \
            "0.0146722, 0.0148904, 0.0149706, 0.0149983, 0.015019", \
            "0.0149471, 0.0149781, 0.0151017, 0.015135, 0.0151592" \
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
            "0.15646, 0.602843, 1.31676, 2.06201, 3.30421", \
            "0.185396, 0.63282, 1.34679, 2.09203, 3.33422", \
            "0.278432, 0.727573, 1.44149, 2.18669, 3.42876", \
            "0.372696, 0.836969, 1.55063, 2.2957, 3.5377", \
            "0.501781, 1.00284, 1.71568, 2.4603, 3.702" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0479642, 0.601973, 1.62095, 2.6884, 4.46748", \
            "0.0481781, 0.601899, 1.62092, 2.6884, 4.46753", \
            "0.052411, 0.601773, 1.62092, 2.68835, 4.4674", \
            "0.069124, 0.60196, 1.62093, 2.68845, 4.46757", \
            "0.095527, 0.607144, 1.62142, 2.68835, 4.46753" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.234881, 0.712038, 1.43964, 2.1991, 3.46636", \
            "0.269454, 0.746517, 1.47412, 2.23359, 3.50082", \
            "0.347866, 0.824985, 1.55258, 2.31204, 3.5793", \
            "0.418257, 0.894612, 1.62216, 2.38165, 3.64892", \
            "0.518178, 0.993966, 1.72136, 2.48093, 3.74823" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0538506, 0.580025, 1.55148, 2.572, 4.27614", \
            "0.0541372, 0.580025, 1.55147, 2.57199, 4.27605", \
            "0.054141, 0.580041, 1.55148, 2.572, 4.27615", \
            "0.053753, 0.580196, 1.55146, 2.57202, 4.27626", \
            "0.054316, 0.57917, 1.55164, 2.57236, 4.27627" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0104582, 0.0101039, 0.010002, 0.00997082, 0.00995084", \
            "0.0101943, 0.00995689, 0.00985395, 0.00981734, 0.00979305", \
            "0.0101586, 0.00999866, 0.00989356, 0.00984615, 0.0098089", \
            "0.0104831, 0.0102812, 0.0101728, 0.0101168, 0.0100676", \
            "0.0114373, 0.0110838, 0.0109517, 0.0108817, 0.0108163" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0135972, 0.0139119, 0.0139776, 0.0140001, 0.0140172", \
            "0.0134287, 0.0137418, 0.0138067, 0.0138292, 0.0138464", \
            "0.0133706, 0.0136841, 0.0137476, 0.0137702, 0.0137872", \
            "0.0135089, 0.0138149, 0.0138791, 0.0139022, 0.01392", \
            "0.0138985, 0.0141613, 0.0142617, 0.0142862, 0.0143044" \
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
            "0.338615, 0.747606, 1.46083, 2.20585, 3.44772", \
            "0.36798, 0.776881, 1.49012, 2.23515, 3.47708", \
            "0.447231, 0.856345, 1.56963, 2.31464, 3.55661", \
            "0.542179, 0.951963, 1.665, 2.40994, 3.65191", \
            "0.684114, 1.09594, 1.80857, 2.55342, 3.79524" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0414328, 0.597187, 1.61991, 2.68724, 4.46647", \
            "0.0414398, 0.597154, 1.61991, 2.68737, 4.46642", \
            "0.0415007, 0.597184, 1.6199, 2.68734, 4.46649", \
            "0.042529, 0.597203, 1.61987, 2.68731, 4.46635", \
            "0.04599, 0.597299, 1.61993, 2.68723, 4.46643" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.29797, 0.720697, 1.44771, 2.20693, 3.47387", \
            "0.330095, 0.752793, 1.47979, 2.23902, 3.50599", \
            "0.420823, 0.84353, 1.57053, 2.32975, 3.59671", \
            "0.529969, 0.953104, 1.68009, 2.43927, 3.70623", \
            "0.697825, 1.12306, 1.84989, 2.60905, 3.87602" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0389695, 0.572512, 1.54863, 2.56923, 4.27321", \
            "0.0390068, 0.572513, 1.54862, 2.56923, 4.27337", \
            "0.0390596, 0.572524, 1.54862, 2.56924, 4.27336", \
            "0.039975, 0.572513, 1.54861, 2.56918, 4.27321", \
            "0.043374, 0.572796, 1.54864, 2.56921, 4.27318" \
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
            "0.374129, 0.781108, 1.49187, 2.23605, 3.47748", \
            "0.408619, 0.81579, 1.52665, 2.27084, 3.51221", \
            "0.487277, 0.894413, 1.6052, 2.34935, 3.59076", \
            "0.557381, 0.964406, 1.67515, 2.41921, 3.66057", \
            "0.657636, 1.06542, 1.77599, 2.51987, 3.76102" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0419023, 0.597166, 1.61991, 2.68737, 4.46645", \
            "0.041881, 0.597186, 1.61989, 2.6873, 4.46643", \
            "0.041883, 0.597167, 1.61991, 2.68735, 4.46643", \
            "0.041742, 0.59719, 1.61989, 2.68737, 4.46643", \
            "0.042123, 0.597455, 1.61982, 2.68737, 4.46631" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.284349, 0.707137, 1.43418, 2.19343, 3.46044", \
            "0.313368, 0.736128, 1.46317, 2.22239, 3.48938", \
            "0.407069, 0.829841, 1.5569, 2.31612, 3.58313", \
            "0.518679, 0.942203, 1.66928, 2.42853, 3.69556", \
            "0.682312, 1.10879, 1.83587, 2.59511, 3.86216" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0392984, 0.572518, 1.54865, 2.56933, 4.27348", \
            "0.0392952, 0.572522, 1.54869, 2.5693, 4.27342", \
            "0.039448, 0.572544, 1.54869, 2.56931, 4.27346", \
            "0.040977, 0.572586, 1.54867, 2.56924, 4.27348", \
            "0.046051, 0.572861, 1.54874, 2.56924, 4.27341" \
          );
        }
      }
    }
  }
}
