library (dustack_fast_3p60V_m40C) {
  comment : "Written by char/characterise.py from the netlists of signoff extract";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 3.6;
  voltage_map (VDD, 3.6);
  voltage_map (VSS, 0);
  operating_conditions (fast_3p60V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 3.6;
  }
  default_operating_conditions : fast_3p60V_m40C;
  lu_table_template (grid_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  cell (buf_x1) {
    area : 78.8256;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (VBN) { direction : input; }
    pin (VBP) { direction : input; }
    cell_leakage_power : 166747;
    leakage_power () {
      when : "!A&A_N";
      value : 166747;
    }
    leakage_power () {
      when : "A&!A_N";
      value : 166747;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0051408;
      rise_capacitance : 0.005141;
      fall_capacitance : 0.0051405;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0049837;
      rise_capacitance : 0.0049839;
      fall_capacitance : 0.0049835;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.275, 0.4, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.12522, 0.15026, 0.17556, 0.2265, 0.27761, 0.44805, 0.78875" \
                  "0.1055, 0.12942, 0.15384, 0.20383, 0.25453, 0.42452, 0.76472" \
                  "0.08753, 0.11601, 0.14111, 0.18994, 0.24003, 0.40942, 0.74903" \
                  "0.076097, 0.10096, 0.12621, 0.17759, 0.22954, 0.39541, 0.73289" \
                  "0.08176, 0.10451, 0.12761, 0.17565, 0.22548, 0.39313, 0.728" \
                  "0.10152, 0.12512, 0.14816, 0.19336, 0.23838, 0.39474, 0.72507" \
                  "0.073887, 0.10682, 0.13802, 0.19637, 0.25075, 0.4162, 0.72921");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.275, 0.4, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.20581, 0.25141, 0.29732, 0.38923, 0.48103, 0.78641, 1.3969" \
                  "0.22129, 0.26261, 0.30525, 0.39228, 0.48058, 0.78577, 1.3959" \
                  "0.23735, 0.2739, 0.3138, 0.39876, 0.4867, 0.78456, 1.3949" \
                  "0.29983, 0.3204, 0.34704, 0.41596, 0.49655, 0.78965, 1.3921" \
                  "0.34942, 0.36256, 0.38224, 0.43563, 0.50881, 0.79218, 1.393" \
                  "0.39515, 0.41325, 0.43632, 0.49419, 0.56236, 0.8212, 1.3934" \
                  "0.62408, 0.63899, 0.6568, 0.69858, 0.74705, 0.9502, 1.4606");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.275, 0.4, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.14396, 0.18279, 0.22075, 0.29323, 0.36308, 0.58982, 1.037" \
                  "0.11304, 0.13819, 0.17132, 0.24753, 0.32213, 0.55593, 1.0077" \
                  "0.12027, 0.13461, 0.15343, 0.21301, 0.28859, 0.52976, 0.98641" \
                  "0.135, 0.15562, 0.17586, 0.21585, 0.25671, 0.49053, 0.9573" \
                  "0.14633, 0.1693, 0.19204, 0.23719, 0.28216, 0.46691, 0.9405" \
                  "0.18992, 0.21553, 0.24086, 0.29176, 0.34356, 0.52158, 0.8915" \
                  "0.26943, 0.2996, 0.32879, 0.3852, 0.43997, 0.61985, 0.999");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.275, 0.4, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.37767, 0.46423, 0.54943, 0.71688, 0.88139, 1.4177, 2.4767" \
                  "0.29676, 0.39785, 0.49176, 0.6733, 0.84938, 1.4094, 2.4765" \
                  "0.19623, 0.3324, 0.43863, 0.62913, 0.80965, 1.3888, 2.4755" \
                  "0.16044, 0.20325, 0.32344, 0.55214, 0.7468, 1.3379, 2.4585" \
                  "0.20019, 0.23758, 0.27568, 0.48616, 0.69881, 1.3077, 2.4272" \
                  "0.34322, 0.38662, 0.43263, 0.53008, 0.63234, 1.2011, 2.3585" \
                  "0.66762, 0.70494, 0.74518, 0.83453, 0.9343, 1.3135, 2.2581");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.275, 0.4, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("-0.01311, -0.032553, -0.051998, -0.090886, -0.12978, -0.25941, -0.51866" \
                  "-0.013111, -0.032555, -0.051999, -0.090888, -0.12978, -0.25941, -0.51867" \
                  "-0.01311, -0.032554, -0.051998, -0.090887, -0.12978, -0.25941, -0.51866" \
                  "-0.013109, -0.032553, -0.051997, -0.090886, -0.12978, -0.25941, -0.51866" \
                  "-0.01311, -0.032554, -0.051998, -0.090886, -0.12978, -0.25941, -0.51867" \
                  "-0.013115, -0.032558, -0.052002, -0.090891, -0.12978, -0.25941, -0.51867" \
                  "-0.01314, -0.032582, -0.052025, -0.090912, -0.1298, -0.25943, -0.51868");
        }
        fall_power (energy_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.275, 0.4, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("-0.012853, -0.032296, -0.05174, -0.090629, -0.12952, -0.25915, -0.5184" \
                  "-0.012854, -0.032297, -0.051741, -0.09063, -0.12952, -0.25915, -0.51841" \
                  "-0.012853, -0.032297, -0.05174, -0.090629, -0.12952, -0.25915, -0.51841" \
                  "-0.012852, -0.032295, -0.051739, -0.090628, -0.12952, -0.25915, -0.5184" \
                  "-0.012852, -0.032296, -0.05174, -0.090628, -0.12952, -0.25915, -0.51841" \
                  "-0.012856, -0.032299, -0.051743, -0.090632, -0.12952, -0.25916, -0.51841" \
                  "-0.01288, -0.032322, -0.051765, -0.090652, -0.12954, -0.25917, -0.51842");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.275, 0.4, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.13311, 0.15819, 0.18354, 0.23455, 0.28568, 0.45609, 0.7966" \
                  "0.113, 0.13671, 0.16117, 0.21133, 0.26217, 0.43231, 0.77242" \
                  "0.097563, 0.12423, 0.14771, 0.19658, 0.24691, 0.41676, 0.7565" \
                  "0.084456, 0.10916, 0.13414, 0.18461, 0.23498, 0.40158, 0.73974" \
                  "0.088719, 0.11154, 0.13476, 0.18286, 0.23231, 0.39835, 0.73431" \
                  "0.10607, 0.12991, 0.15316, 0.19877, 0.2442, 0.40126, 0.73044" \
                  "0.077266, 0.11033, 0.14166, 0.20026, 0.25487, 0.42101, 0.73515");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.275, 0.4, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.21806, 0.2643, 0.31051, 0.40266, 0.49448, 0.79964, 1.4099" \
                  "0.2282, 0.27049, 0.31389, 0.4024, 0.49218, 0.79876, 1.4088" \
                  "0.24034, 0.27858, 0.31987, 0.40666, 0.49565, 0.7965, 1.4078" \
                  "0.29398, 0.31585, 0.34517, 0.41896, 0.5022, 0.79842, 1.4041" \
                  "0.34033, 0.3529, 0.37399, 0.43464, 0.51173, 0.79963, 1.4032" \
                  "0.38719, 0.40858, 0.43397, 0.49452, 0.56381, 0.823, 1.4002" \
                  "0.62386, 0.63911, 0.65727, 0.6997, 0.74891, 0.95378, 1.4641");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.275, 0.4, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.14179, 0.17822, 0.21485, 0.28623, 0.35565, 0.58177, 1.0285" \
                  "0.1141, 0.13838, 0.16979, 0.24304, 0.31633, 0.54867, 0.99952" \
                  "0.12078, 0.13518, 0.15393, 0.21173, 0.28503, 0.52354, 0.9787" \
                  "0.13494, 0.15542, 0.1757, 0.21606, 0.25711, 0.48692, 0.95079" \
                  "0.14619, 0.16882, 0.19138, 0.23655, 0.28185, 0.46563, 0.93508" \
                  "0.18962, 0.2149, 0.23992, 0.29026, 0.34171, 0.51966, 0.89097" \
                  "0.26899, 0.29895, 0.32798, 0.3841, 0.43859, 0.61759, 0.99593");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.275, 0.4, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.34777, 0.43591, 0.52193, 0.69023, 0.85518, 1.3926, 2.4528" \
                  "0.26669, 0.37075, 0.46572, 0.64798, 0.82419, 1.3843, 2.4526" \
                  "0.17682, 0.30789, 0.41492, 0.6057, 0.78603, 1.3646, 2.4515" \
                  "0.16092, 0.20258, 0.31031, 0.53371, 0.72696, 1.3163, 2.4353" \
                  "0.19899, 0.23722, 0.27564, 0.47368, 0.68237, 1.288, 2.4057" \
                  "0.33807, 0.38168, 0.42819, 0.52692, 0.63064, 1.1897, 2.3422" \
                  "0.66384, 0.70056, 0.7403, 0.82902, 0.92863, 1.3093, 2.2532");
        }
      }
    }
  }
  cell (tap) {
    area : 37.0944;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (VBN) { direction : input; }
    pin (VBP) { direction : input; }
  }
  cell (fill_2) {
    area : 9.2736;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (VBN) { direction : input; }
    pin (VBP) { direction : input; }
  }
  cell (fill_4) {
    area : 18.5472;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (VBN) { direction : input; }
    pin (VBP) { direction : input; }
  }
}
