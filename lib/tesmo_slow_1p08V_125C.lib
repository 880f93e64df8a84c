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
            "0.0913618, 0.204359, 0.383459, 0.569876, 0.880454", \
            "0.126856, 0.23998, 0.419052, 0.605437, 0.916028", \
            "0.222742, 0.339115, 0.518003, 0.704361, 1.01488", \
            "0.308193, 0.435923, 0.613625, 0.799285, 1.10935", \
            "0.424692, 0.573391, 0.75013, 0.934991, 1.24392" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0280646, 0.163139, 0.417727, 0.684494, 1.12916", \
            "0.0282509, 0.163294, 0.41776, 0.684494, 1.12919", \
            "0.0394074, 0.16419, 0.417903, 0.684561, 1.12925", \
            "0.0572171, 0.17059, 0.418998, 0.684881, 1.12921", \
            "0.084897, 0.186515, 0.424056, 0.687487, 1.13058" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.101896, 0.237415, 0.450768, 0.672774, 1.04314", \
            "0.136643, 0.27196, 0.485378, 0.707405, 1.0778", \
            "0.230947, 0.368339, 0.581663, 0.803726, 1.17418", \
            "0.313869, 0.460968, 0.673252, 0.894743, 1.26477", \
            "0.421802, 0.586454, 0.797948, 1.01882, 1.38765" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.03198, 0.18464, 0.468221, 0.765864, 1.26356", \
            "0.0321555, 0.184829, 0.468252, 0.765856, 1.26355", \
            "0.0416087, 0.185448, 0.468363, 0.765852, 1.26355", \
            "0.0588847, 0.191499, 0.469314, 0.766018, 1.26352", \
            "0.086289, 0.206304, 0.47444, 0.768692, 1.26467" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0101378, 0.0106688, 0.01065, 0.0106226, 0.010598", \
            "0.00998137, 0.0105239, 0.0105374, 0.0105068, 0.0104854", \
            "0.0101029, 0.0103578, 0.0104664, 0.0104682, 0.0104554", \
            "0.0107121, 0.0106354, 0.0106576, 0.0106713, 0.0106585", \
            "0.0123096, 0.0113537, 0.011324, 0.011288, 0.0112428" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.013758, 0.0150191, 0.0151996, 0.0152471, 0.015279", \
            "0.0135846, 0.0147378, 0.0149805, 0.0150455, 0.0150874", \
            "0.0137247, 0.014433, 0.0148014, 0.0149277, 0.0150183", \
            "0.0143784, 0.0145203, 0.0149065, 0.0150624, 0.0151829", \
            "0.0159955, 0.0151151, 0.0154363, 0.0156073, 0.0157502" \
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
  cell (tesmo_cfglat_1) {
    area : 18.144;
    dont_use : true;
    cell_leakage_power : 1216.77;
    leakage_power () {
      value : 1013.66;
      when : "!D&!G&!Q";
    }
    leakage_power () {
      value : 1354.82;
      when : "!D&!G&Q";
    }
    leakage_power () {
      value : 1055.33;
      when : "D&!G&!Q";
    }
    leakage_power () {
      value : 1223.5;
      when : "D&!G&Q";
    }
    leakage_power () {
      value : 1221.75;
      when : "!D&G&!Q";
    }
    leakage_power () {
      value : 1431.58;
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
            "0.170965, 0.620007, 1.33452, 2.07998, 3.3223", \
            "0.20321, 0.652453, 1.36692, 2.11234, 3.35465", \
            "0.293725, 0.743827, 1.45833, 2.20374, 3.44602", \
            "0.393173, 0.852329, 1.56664, 2.31201, 3.55427", \
            "0.538129, 1.02214, 1.73584, 2.4809, 3.72301" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0474762, 0.601672, 1.62084, 2.68838, 4.46753", \
            "0.0479376, 0.601657, 1.6209, 2.68834, 4.46753", \
            "0.049363, 0.601604, 1.62089, 2.68829, 4.46747", \
            "0.059401, 0.601815, 1.6209, 2.68843, 4.46755", \
            "0.078188, 0.604786, 1.62129, 2.68839, 4.46758" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.199778, 0.677075, 1.40461, 2.16402, 3.43124", \
            "0.229288, 0.706426, 1.43396, 2.1934, 3.46055", \
            "0.308555, 0.785908, 1.51359, 2.27304, 3.54025", \
            "0.395273, 0.88018, 1.6077, 2.36715, 3.63434", \
            "0.516643, 1.02435, 1.75147, 2.51072, 3.77784" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.053726, 0.579957, 1.55143, 2.57189, 4.27613", \
            "0.0542308, 0.579956, 1.55139, 2.57199, 4.27603", \
            "0.0549418, 0.579958, 1.55142, 2.5719, 4.27614", \
            "0.0639072, 0.580321, 1.55147, 2.57199, 4.27608", \
            "0.080818, 0.584201, 1.55193, 2.57217, 4.27621" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0103169, 0.0103108, 0.0102881, 0.0102833, 0.010279", \
            "0.0102902, 0.0103052, 0.010276, 0.0102648, 0.0102594", \
            "0.0102345, 0.0102972, 0.010268, 0.0102524, 0.0102416", \
            "0.010284, 0.0103214, 0.0102922, 0.0102756, 0.0102615", \
            "0.0105643, 0.0104865, 0.0104573, 0.0104363, 0.0104169" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0147068, 0.0150262, 0.0150872, 0.0151072, 0.0151243", \
            "0.0146809, 0.0149895, 0.0150498, 0.0150718, 0.0150886", \
            "0.0146253, 0.0149086, 0.0149812, 0.0150052, 0.0150247", \
            "0.0146722, 0.0148793, 0.0149589, 0.0149868, 0.0150088", \
            "0.0149471, 0.015001, 0.015091, 0.0151242, 0.0151493" \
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
            "0.156405, 0.602837, 1.31677, 2.06201, 3.30421", \
            "0.185396, 0.632823, 1.34679, 2.09204, 3.33415", \
            "0.278432, 0.727563, 1.44152, 2.18668, 3.42879", \
            "0.372696, 0.83697, 1.55064, 2.29568, 3.53769", \
            "0.501781, 1.00284, 1.71566, 2.46033, 3.702" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0477069, 0.601977, 1.62091, 2.68834, 4.46753", \
            "0.0481781, 0.601905, 1.62096, 2.68842, 4.46749", \
            "0.052411, 0.601778, 1.62097, 2.68842, 4.4675", \
            "0.069124, 0.601966, 1.621, 2.68846, 4.46757", \
            "0.095527, 0.607144, 1.62145, 2.68837, 4.4673" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.234842, 0.71204, 1.43964, 2.19913, 3.46636", \
            "0.269454, 0.746501, 1.47411, 2.23359, 3.50083", \
            "0.347866, 0.824989, 1.55258, 2.31206, 3.5793", \
            "0.418257, 0.894633, 1.62216, 2.38167, 3.64892", \
            "0.518178, 0.993964, 1.72137, 2.48092, 3.74823" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0536956, 0.58002, 1.55142, 2.57208, 4.27615", \
            "0.0541372, 0.579999, 1.55139, 2.57207, 4.27615", \
            "0.054141, 0.580033, 1.5515, 2.57207, 4.27614", \
            "0.053753, 0.580227, 1.55153, 2.57214, 4.27627", \
            "0.054316, 0.579179, 1.55162, 2.57228, 4.27628" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.010449, 0.010098, 0.0099943, 0.00996363, 0.00994203", \
            "0.0101943, 0.00995207, 0.00984726, 0.00981227, 0.00978527", \
            "0.0101586, 0.00999156, 0.00988675, 0.0098388, 0.00979992", \
            "0.0104831, 0.010275, 0.0101658, 0.0101092, 0.0100596", \
            "0.0114373, 0.0110794, 0.0109454, 0.0108748, 0.0108078" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.013592, 0.0138985, 0.0139642, 0.0139887, 0.0140067", \
            "0.0134287, 0.0137284, 0.0137938, 0.0138174, 0.0138357", \
            "0.0133706, 0.0136716, 0.0137349, 0.0137584, 0.0137767", \
            "0.0135089, 0.0138039, 0.0138668, 0.0138908, 0.0139098", \
            "0.0138985, 0.0141842, 0.0142503, 0.0142752, 0.0142946" \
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
            "0.3386, 0.747604, 1.46081, 2.20579, 3.44772", \
            "0.36798, 0.776897, 1.49012, 2.23515, 3.47708", \
            "0.447231, 0.856345, 1.5696, 2.31464, 3.5566", \
            "0.542179, 0.951964, 1.66499, 2.40996, 3.65191", \
            "0.684114, 1.09595, 1.80856, 2.5534, 3.79524" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0412211, 0.597192, 1.61984, 2.68733, 4.46646", \
            "0.0414398, 0.597192, 1.61984, 2.68737, 4.4664", \
            "0.0415007, 0.597193, 1.61983, 2.68731, 4.46649", \
            "0.042529, 0.597202, 1.61991, 2.68722, 4.46634", \
            "0.04599, 0.597304, 1.61986, 2.68737, 4.46642" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.297942, 0.7207, 1.4477, 2.20692, 3.47387", \
            "0.330095, 0.752796, 1.47979, 2.23902, 3.50598", \
            "0.420823, 0.84353, 1.57054, 2.32973, 3.59671", \
            "0.529969, 0.953104, 1.68009, 2.4393, 3.70624", \
            "0.697825, 1.12306, 1.84987, 2.60905, 3.87603" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0387845, 0.572509, 1.54855, 2.56925, 4.27322", \
            "0.0390068, 0.572513, 1.5486, 2.56925, 4.27337", \
            "0.0390596, 0.572524, 1.54863, 2.56918, 4.27337", \
            "0.039975, 0.572513, 1.54865, 2.56925, 4.27313", \
            "0.043374, 0.572796, 1.54859, 2.56925, 4.27321" \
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
            "0.374105, 0.781102, 1.49186, 2.23606, 3.47748", \
            "0.408619, 0.815784, 1.52662, 2.27084, 3.51229", \
            "0.487277, 0.894405, 1.60519, 2.34933, 3.59067", \
            "0.557381, 0.964441, 1.67511, 2.4192, 3.66055", \
            "0.657636, 1.0654, 1.77597, 2.51986, 3.76104" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0417364, 0.597186, 1.6199, 2.68736, 4.46645", \
            "0.041881, 0.5972, 1.61982, 2.68737, 4.46645", \
            "0.041883, 0.597188, 1.61983, 2.68737, 4.46648", \
            "0.041742, 0.597196, 1.61982, 2.68738, 4.46645", \
            "0.042123, 0.597463, 1.61989, 2.68738, 4.46638" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.284337, 0.707141, 1.43419, 2.19342, 3.46044", \
            "0.313368, 0.736125, 1.46316, 2.22238, 3.48938", \
            "0.407069, 0.829841, 1.55689, 2.31612, 3.58313", \
            "0.518679, 0.942203, 1.66929, 2.42854, 3.69556", \
            "0.682312, 1.10879, 1.83586, 2.59512, 3.86216" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0936, 0.2592, 0.432, 0.72");
          values ( \
            "0.0391181, 0.572537, 1.5487, 2.56932, 4.27348", \
            "0.0392952, 0.572554, 1.54863, 2.56917, 4.27341", \
            "0.039448, 0.572544, 1.5487, 2.56927, 4.27346", \
            "0.040977, 0.572586, 1.5487, 2.56926, 4.27348", \
            "0.046051, 0.572861, 1.54869, 2.56928, 4.27341" \
          );
        }
      }
    }
  }
}
