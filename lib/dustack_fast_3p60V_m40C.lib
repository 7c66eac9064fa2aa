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
  lu_table_template (grid_6x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6");
    index_2 ("1, 2, 3, 4, 5, 6");
  }
  power_lut_template (energy_6x6) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6");
    index_2 ("1, 2, 3, 4, 5, 6");
  }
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
  cell (and2_x1) {
    area : 153.0144;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (VBN) { direction : input; }
    pin (VBP) { direction : input; }
    cell_leakage_power : 166746.8;
    leakage_power () {
      when : "!A&A_N&!B&B_N";
      value : 166747.3;
    }
    leakage_power () {
      when : "!A&A_N&B&!B_N";
      value : 166746.2;
    }
    leakage_power () {
      when : "A&!A_N&!B&B_N";
      value : 166747.3;
    }
    leakage_power () {
      when : "A&!A_N&B&!B_N";
      value : 166746.2;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0075643;
      rise_capacitance : 0.007564;
      fall_capacitance : 0.0075647;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0074305;
      rise_capacitance : 0.0074301;
      fall_capacitance : 0.0074308;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0080727;
      rise_capacitance : 0.0084187;
      fall_capacitance : 0.0077267;
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.0071104;
      rise_capacitance : 0.00711;
      fall_capacitance : 0.0071107;
    }
    pin (Y) {
      direction : output;
      function : "A&B";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.20096, 0.22633, 0.25175, 0.3027, 0.35369, 0.52366, 0.86343" \
                  "0.15056, 0.17324, 0.19661, 0.24491, 0.29442, 0.46268, 0.80143" \
                  "0.074817, 0.10422, 0.13219, 0.18523, 0.23544, 0.39585, 0.7328" \
                  "0.013125, 0.044502, 0.074092, 0.12927, 0.18159, 0.34907, 0.6803" \
                  "-0.062482, -0.017777, 0.020811, 0.083355, 0.13569, 0.29773, 0.62643" \
                  "-0.028118, 0.010445, 0.042833, 0.097859, 0.14632, 0.2979, 0.61712" \
                  "0.098122, 0.12045, 0.1423, 0.18516, 0.22745, 0.36694, 0.6533");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.31072, 0.35667, 0.40252, 0.49397, 0.58526, 0.88945, 1.4991" \
                  "0.33254, 0.37333, 0.41484, 0.49932, 0.58521, 0.88307, 1.4959" \
                  "0.36624, 0.40074, 0.43887, 0.5205, 0.60491, 0.89215, 1.4887" \
                  "0.41003, 0.44565, 0.47929, 0.5475, 0.62579, 0.90357, 1.4903" \
                  "0.58612, 0.60785, 0.63289, 0.68984, 0.75263, 0.97385, 1.4985" \
                  "0.81641, 0.82503, 0.83738, 0.87094, 0.91282, 1.0808, 1.5189" \
                  "1.7213, 1.6721, 1.6253, 1.5386, 1.4605, 1.3089, 1.6326");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.1999, 0.2301, 0.26213, 0.32979, 0.39953, 0.63107, 1.0825" \
                  "0.16727, 0.18193, 0.19848, 0.2391, 0.29093, 0.52004, 0.99384" \
                  "0.19231, 0.20328, 0.21395, 0.23429, 0.25687, 0.39495, 0.87909" \
                  "0.20262, 0.21612, 0.22918, 0.25467, 0.27966, 0.365, 0.77611" \
                  "0.21342, 0.23091, 0.24798, 0.28129, 0.314, 0.4223, 0.65962" \
                  "0.22855, 0.24826, 0.26758, 0.30546, 0.34281, 0.46695, 0.72257" \
                  "0.3047, 0.33057, 0.35582, 0.40489, 0.45263, 0.60814, 0.92589");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.46961, 0.5639, 0.65463, 0.82971, 1, 1.5522, 2.6266" \
                  "0.18437, 0.27738, 0.39898, 0.63552, 0.84271, 1.4592, 2.5948" \
                  "0.11797, 0.1373, 0.16666, 0.28806, 0.54001, 1.2775, 2.4927" \
                  "0.14921, 0.16505, 0.18121, 0.21806, 0.30091, 1.0994, 2.3764" \
                  "0.21428, 0.23569, 0.25775, 0.30366, 0.35184, 0.71814, 2.1926" \
                  "0.27702, 0.30162, 0.32719, 0.38094, 0.43773, 0.64596, 2.063" \
                  "0.58094, 0.60995, 0.64044, 0.7059, 0.77709, 1.0459, 1.6727");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("-0.012335, -0.031778, -0.051222, -0.090112, -0.129, -0.25863, -0.51789" \
                  "-0.012338, -0.031781, -0.051225, -0.090114, -0.129, -0.25863, -0.51789" \
                  "-0.012319, -0.031767, -0.051213, -0.090105, -0.129, -0.25863, -0.51789" \
                  "-0.0123, -0.031751, -0.051201, -0.090096, -0.12899, -0.25863, -0.51789" \
                  "-0.012274, -0.031727, -0.05118, -0.090081, -0.12898, -0.25863, -0.51789" \
                  "-0.012274, -0.031726, -0.051178, -0.090079, -0.12898, -0.25862, -0.51789" \
                  "-0.012313, -0.03176, -0.051207, -0.090101, -0.12899, -0.25863, -0.5179");
        }
        fall_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("-0.01363, -0.033077, -0.052523, -0.091414, -0.1303, -0.25994, -0.51919" \
                  "-0.013636, -0.033081, -0.052526, -0.091416, -0.13031, -0.25994, -0.5192" \
                  "-0.013624, -0.03307, -0.052516, -0.091408, -0.1303, -0.25993, -0.51919" \
                  "-0.013611, -0.033059, -0.052506, -0.0914, -0.13029, -0.25993, -0.5192" \
                  "-0.013593, -0.033042, -0.052491, -0.091389, -0.13028, -0.25993, -0.5192" \
                  "-0.013593, -0.033041, -0.05249, -0.091388, -0.13028, -0.25993, -0.5192" \
                  "-0.013624, -0.033069, -0.052515, -0.091408, -0.1303, -0.25994, -0.5192");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.21311, 0.24238, 0.27149, 0.32796, 0.38239, 0.55936, 0.91001" \
                  "0.16282, 0.1913, 0.21977, 0.27527, 0.32909, 0.5051, 0.85519" \
                  "0.12539, 0.15655, 0.18793, 0.24692, 0.29918, 0.47267, 0.82148" \
                  "0.12292, 0.15113, 0.18008, 0.23884, 0.29434, 0.46517, 0.81137" \
                  "0.14522, 0.16992, 0.19531, 0.24792, 0.30011, 0.46797, 0.80951" \
                  "0.16654, 0.19086, 0.21544, 0.2653, 0.31448, 0.47614, 0.81504" \
                  "0.22039, 0.25109, 0.28006, 0.33332, 0.38253, 0.53811, 0.85512");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.36605, 0.41155, 0.457, 0.5483, 0.64001, 0.94426, 1.5444" \
                  "0.38301, 0.42605, 0.46952, 0.5574, 0.64592, 0.94424, 1.5442" \
                  "0.41941, 0.45497, 0.49229, 0.57204, 0.65709, 0.95262, 1.5424" \
                  "0.47653, 0.50104, 0.5284, 0.59271, 0.66857, 0.95553, 1.544" \
                  "0.58466, 0.58474, 0.59108, 0.63235, 0.69444, 0.9615, 1.5454" \
                  "0.6007, 0.5897, 0.59908, 0.64677, 0.71266, 0.97191, 1.5452" \
                  "0.67678, 0.69822, 0.72181, 0.77439, 0.83302, 1.0587, 1.5803");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.16156, 0.19898, 0.23699, 0.31122, 0.38303, 0.61502, 1.0687" \
                  "0.13645, 0.15174, 0.17231, 0.23244, 0.30751, 0.55379, 1.0183" \
                  "0.16146, 0.1785, 0.19548, 0.22938, 0.26726, 0.50264, 0.97979" \
                  "0.17525, 0.19526, 0.21523, 0.25508, 0.29488, 0.46936, 0.95513" \
                  "0.19702, 0.22046, 0.24396, 0.2911, 0.33842, 0.49672, 0.91145" \
                  "0.2126, 0.23737, 0.26222, 0.31228, 0.36283, 0.53352, 0.88222" \
                  "0.25991, 0.28875, 0.31702, 0.37244, 0.42705, 0.60999, 0.99118");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.49749, 0.58834, 0.67768, 0.85255, 1.0228, 1.5662, 2.615" \
                  "0.32985, 0.44822, 0.55399, 0.75016, 0.93607, 1.5241, 2.612" \
                  "0.19189, 0.28535, 0.42142, 0.65153, 0.85308, 1.4564, 2.5816" \
                  "0.23113, 0.26144, 0.31966, 0.56627, 0.78797, 1.4135, 2.5394" \
                  "0.3152, 0.35487, 0.39522, 0.47741, 0.63712, 1.3339, 2.4797" \
                  "0.38116, 0.42443, 0.4689, 0.56034, 0.65427, 1.2559, 2.438" \
                  "0.65782, 0.70084, 0.74647, 0.84413, 0.94842, 1.3243, 2.2537");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("-0.016509, -0.03596, -0.055408, -0.094299, -0.13319, -0.26282, -0.52207" \
                  "-0.016515, -0.035963, -0.05541, -0.0943, -0.13319, -0.26282, -0.52208" \
                  "-0.016515, -0.035963, -0.055409, -0.094299, -0.13319, -0.26282, -0.52207" \
                  "-0.016519, -0.035966, -0.055411, -0.094301, -0.13319, -0.26282, -0.52209" \
                  "-0.016525, -0.03597, -0.055415, -0.094304, -0.13319, -0.26283, -0.52209" \
                  "-0.016528, -0.035973, -0.055417, -0.094306, -0.13319, -0.26283, -0.52209" \
                  "-0.016546, -0.03599, -0.055433, -0.094321, -0.13321, -0.26284, -0.52209");
        }
        fall_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("-0.011005, -0.030435, -0.049868, -0.088738, -0.12761, -0.2572, -0.5164" \
                  "-0.010996, -0.030428, -0.049861, -0.088733, -0.12761, -0.2572, -0.51641" \
                  "-0.01099, -0.030422, -0.049857, -0.088729, -0.1276, -0.2572, -0.5164" \
                  "-0.010987, -0.030419, -0.049854, -0.088727, -0.1276, -0.2572, -0.51641" \
                  "-0.010978, -0.030412, -0.049847, -0.088721, -0.1276, -0.2572, -0.51641" \
                  "-0.010972, -0.030406, -0.049842, -0.088717, -0.12759, -0.2572, -0.51641" \
                  "-0.010965, -0.0304, -0.049837, -0.088713, -0.12759, -0.25719, -0.51641");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.14378, 0.16908, 0.19447, 0.24546, 0.29663, 0.4676, 0.80922" \
                  "0.092247, 0.12033, 0.14329, 0.19026, 0.23921, 0.40779, 0.7486" \
                  "0.012499, 0.04333, 0.072814, 0.12821, 0.18059, 0.34381, 0.6825" \
                  "-0.047359, -0.01324, 0.019012, 0.077617, 0.13115, 0.30098, 0.6339" \
                  "-0.13954, -0.087038, -0.03887, 0.037825, 0.095873, 0.25828, 0.58749" \
                  "-0.090388, -0.040587, -0.0017058, 0.060065, 0.1115, 0.2632, 0.57983" \
                  "0.055186, 0.080215, 0.10402, 0.14939, 0.1931, 0.33456, 0.61992");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.22461, 0.27103, 0.31752, 0.41042, 0.50307, 0.81035, 1.4218" \
                  "0.25291, 0.29258, 0.33404, 0.41962, 0.50685, 0.80417, 1.4189" \
                  "0.29478, 0.32951, 0.36188, 0.4392, 0.52369, 0.81474, 1.4134" \
                  "0.3373, 0.37159, 0.407, 0.47807, 0.55054, 0.82767, 1.4147" \
                  "0.55634, 0.56976, 0.58818, 0.63629, 0.6939, 0.90964, 1.4254" \
                  "0.80475, 0.80622, 0.81198, 0.83478, 0.8693, 1.0267, 1.4485" \
                  "1.7632, 1.7068, 1.6535, 1.5545, 1.4647, 1.2672, 1.5638");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.16975, 0.20273, 0.23724, 0.30855, 0.38055, 0.61514, 1.0687" \
                  "0.152, 0.16613, 0.18249, 0.22221, 0.27352, 0.50387, 0.98003" \
                  "0.17882, 0.19104, 0.20274, 0.22522, 0.24692, 0.37804, 0.86219" \
                  "0.18531, 0.19998, 0.21405, 0.24103, 0.26714, 0.35323, 0.75323" \
                  "0.18631, 0.2052, 0.22338, 0.25837, 0.29232, 0.40325, 0.63775" \
                  "0.19473, 0.21624, 0.23693, 0.27681, 0.31557, 0.44257, 0.7017" \
                  "0.25685, 0.28479, 0.31186, 0.3639, 0.41386, 0.5735, 0.89452");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.41595, 0.50968, 0.59795, 0.7678, 0.93376, 1.4756, 2.5388" \
                  "0.11655, 0.18262, 0.29543, 0.5595, 0.7746, 1.3891, 2.5122" \
                  "0.10091, 0.11333, 0.13222, 0.20959, 0.42358, 1.2037, 2.4145" \
                  "0.12825, 0.14394, 0.15998, 0.19268, 0.24434, 1.0084, 2.2961" \
                  "0.18405, 0.20544, 0.22738, 0.27287, 0.32068, 0.58449, 2.1054" \
                  "0.24142, 0.26566, 0.29086, 0.34399, 0.40028, 0.60821, 1.9704" \
                  "0.54595, 0.57252, 0.60087, 0.66268, 0.73108, 0.99544, 1.6229");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.23243, 0.26005, 0.28727, 0.34091, 0.39381, 0.56734, 0.91017" \
                  "0.19491, 0.22302, 0.2505, 0.30439, 0.35735, 0.53075, 0.87288" \
                  "0.16786, 0.19692, 0.22506, 0.28027, 0.33397, 0.50809, 0.84975" \
                  "0.15788, 0.18684, 0.21498, 0.26969, 0.32308, 0.49777, 0.83912" \
                  "0.15372, 0.18136, 0.20851, 0.26186, 0.31448, 0.48699, 0.82715" \
                  "0.15186, 0.1792, 0.20604, 0.25865, 0.31053, 0.48153, 0.81957" \
                  "0.10375, 0.13673, 0.1682, 0.22777, 0.2841, 0.45925, 0.79376");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.25955, 0.30454, 0.34934, 0.43876, 0.5282, 0.82836, 1.4369" \
                  "0.27605, 0.31831, 0.36097, 0.44733, 0.53451, 0.83055, 1.4363" \
                  "0.29727, 0.33613, 0.37629, 0.45912, 0.54399, 0.83538, 1.4372" \
                  "0.3216, 0.35636, 0.39332, 0.47166, 0.55364, 0.83979, 1.4383" \
                  "0.37871, 0.40173, 0.43084, 0.49886, 0.57484, 0.85038, 1.4397" \
                  "0.41635, 0.43721, 0.46376, 0.5272, 0.59851, 0.86326, 1.4427" \
                  "0.60054, 0.6209, 0.64361, 0.6945, 0.75171, 0.9752, 1.4994");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.56469, 0.59574, 0.62662, 0.68836, 0.75042, 0.96045, 1.3908" \
                  "0.50786, 0.53895, 0.56993, 0.63184, 0.69408, 0.90457, 1.3354" \
                  "0.46305, 0.49469, 0.5262, 0.58919, 0.65239, 0.86516, 1.2981" \
                  "0.44334, 0.47315, 0.50372, 0.56638, 0.63019, 0.84599, 1.2823" \
                  "0.44942, 0.47384, 0.49928, 0.55409, 0.61361, 0.82423, 1.2662" \
                  "0.46721, 0.4914, 0.51619, 0.56734, 0.62056, 0.81723, 1.2568" \
                  "0.5249, 0.55403, 0.58294, 0.64033, 0.69752, 0.88959, 1.2854");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.43477, 0.50908, 0.58444, 0.73744, 0.89273, 1.4208, 2.4904" \
                  "0.4353, 0.50943, 0.58463, 0.73744, 0.89264, 1.4206, 2.4903" \
                  "0.4214, 0.4973, 0.57407, 0.72933, 0.88642, 1.4182, 2.4902" \
                  "0.37513, 0.45691, 0.53864, 0.7017, 0.86467, 1.4085, 2.4886" \
                  "0.29673, 0.37818, 0.46611, 0.64262, 0.81508, 1.3769, 2.476" \
                  "0.27142, 0.33674, 0.4141, 0.59008, 0.76946, 1.3465, 2.4552" \
                  "0.36956, 0.43109, 0.49341, 0.62083, 0.75199, 1.2304, 2.3826");
        }
      }
    }
  }
  cell (cmos2fscl) {
    area : 120.5568;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (VBN) { direction : input; }
    pin (VBP) { direction : input; }
    cell_leakage_power : 228092.4;
    leakage_power () {
      when : "!A";
      value : 228085.9;
    }
    leakage_power () {
      when : "A";
      value : 228098.9;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0012758;
      rise_capacitance : 0.0012756;
      fall_capacitance : 0.0012759;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.094733, 0.14219, 0.19158, 0.24097, 0.3221, 0.40187, 0.71672" \
                  "0.09764, 0.14322, 0.19249, 0.24221, 0.32394, 0.40412, 0.71939" \
                  "0.10803, 0.1473, 0.19563, 0.24547, 0.32771, 0.40828, 0.72399" \
                  "0.15787, 0.19424, 0.23264, 0.27333, 0.34867, 0.43133, 0.75086" \
                  "0.19949, 0.23776, 0.27766, 0.31869, 0.38896, 0.46197, 0.78005" \
                  "0.23352, 0.27367, 0.31427, 0.35597, 0.42728, 0.50001, 0.80558" \
                  "0.36176, 0.41388, 0.46154, 0.50664, 0.57948, 0.65253, 0.9558");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.21697, 0.30837, 0.39645, 0.48258, 0.62438, 0.76612, 1.3541" \
                  "0.20979, 0.29868, 0.3866, 0.47389, 0.61891, 0.76318, 1.3541" \
                  "0.20688, 0.29415, 0.38098, 0.46715, 0.61127, 0.75793, 1.3541" \
                  "0.20259, 0.2842, 0.37158, 0.45644, 0.59685, 0.73868, 1.339" \
                  "0.22214, 0.29019, 0.3681, 0.45126, 0.59384, 0.73423, 1.3221" \
                  "0.24815, 0.30963, 0.37976, 0.45679, 0.59254, 0.73413, 1.3142" \
                  "0.40154, 0.44261, 0.49465, 0.55476, 0.666, 0.78557, 1.3182");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.45422, 0.51528, 0.57493, 0.63426, 0.73338, 0.83326, 1.2432" \
                  "0.43183, 0.49332, 0.55329, 0.61288, 0.71226, 0.81226, 1.2223" \
                  "0.4115, 0.47282, 0.53288, 0.59255, 0.69204, 0.7921, 1.202" \
                  "0.31506, 0.37196, 0.43358, 0.49535, 0.59716, 0.69844, 1.1093" \
                  "0.24828, 0.3046, 0.36071, 0.41685, 0.5108, 0.60606, 1.0232" \
                  "0.20961, 0.26613, 0.32293, 0.3799, 0.47544, 0.57173, 0.97222" \
                  "0.13504, 0.18861, 0.24133, 0.29476, 0.38673, 0.48182, 0.87951");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.3869, 0.52019, 0.65786, 0.79972, 1.0452, 1.2996, 2.346" \
                  "0.38812, 0.52114, 0.65847, 0.80002, 1.0451, 1.2993, 2.3454" \
                  "0.39014, 0.52277, 0.65965, 0.8008, 1.0454, 1.2992, 2.3449" \
                  "0.37549, 0.51181, 0.65034, 0.79251, 1.0385, 1.294, 2.3442" \
                  "0.34497, 0.4653, 0.61707, 0.76648, 1.0163, 1.2724, 2.3272" \
                  "0.3605, 0.48225, 0.60814, 0.74032, 1.0017, 1.2614, 2.3176" \
                  "0.48394, 0.5933, 0.71347, 0.84104, 1.0649, 1.298, 2.2949");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("-0.010784, -0.049634, -0.088514, -0.1274, -0.19221, -0.25702, -0.51625" \
                  "-0.010784, -0.049636, -0.088518, -0.1274, -0.19221, -0.25702, -0.51626" \
                  "-0.010784, -0.049637, -0.088519, -0.12741, -0.19222, -0.25703, -0.51626" \
                  "-0.01079, -0.049651, -0.088534, -0.12742, -0.19223, -0.25704, -0.51629" \
                  "-0.010796, -0.049663, -0.088546, -0.12743, -0.19224, -0.25706, -0.5163" \
                  "-0.0108, -0.049673, -0.088557, -0.12744, -0.19226, -0.25707, -0.51631" \
                  "-0.010837, -0.049725, -0.088613, -0.1275, -0.19231, -0.25712, -0.51636");
        }
        fall_power (energy_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("-0.014983, -0.053893, -0.092792, -0.13169, -0.19651, -0.26134, -0.52061" \
                  "-0.014986, -0.053895, -0.092794, -0.13169, -0.19651, -0.26134, -0.52063" \
                  "-0.014987, -0.053895, -0.092792, -0.13169, -0.19651, -0.26134, -0.52062" \
                  "-0.014999, -0.053899, -0.092795, -0.13169, -0.19651, -0.26134, -0.52063" \
                  "-0.015005, -0.053902, -0.092797, -0.13169, -0.19651, -0.26134, -0.52063" \
                  "-0.015012, -0.053907, -0.092801, -0.1317, -0.19652, -0.26135, -0.52063" \
                  "-0.015048, -0.05394, -0.092831, -0.13172, -0.19654, -0.26136, -0.52064");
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
          index_1 ("0.05, 0.1, 0.15, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.13674, 0.19874, 0.25744, 0.31266, 0.40232, 0.49229, 0.85349" \
                  "0.11938, 0.17904, 0.23683, 0.29174, 0.3812, 0.47114, 0.83255" \
                  "0.09876, 0.16239, 0.21824, 0.27229, 0.36122, 0.45091, 0.81223" \
                  "-0.015072, 0.050893, 0.11553, 0.17547, 0.27086, 0.36323, 0.7207" \
                  "-0.10079, -0.032801, 0.030257, 0.087805, 0.1788, 0.27035, 0.64041" \
                  "-0.17029, -0.084816, -0.0083044, 0.05307, 0.13994, 0.22721, 0.58964" \
                  "-0.14633, -0.099822, -0.05088, -0.0022833, 0.076017, 0.15201, 0.4702");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.18075, 0.27493, 0.36996, 0.46814, 0.63203, 0.79229, 1.4082" \
                  "0.1914, 0.27356, 0.36845, 0.46706, 0.63153, 0.79223, 1.4089" \
                  "0.20997, 0.29186, 0.37965, 0.47187, 0.63067, 0.79187, 1.4094" \
                  "0.22952, 0.32565, 0.41599, 0.50367, 0.66001, 0.81612, 1.4201" \
                  "0.26139, 0.33749, 0.42433, 0.5205, 0.6837, 0.83116, 1.4318" \
                  "0.38205, 0.42253, 0.48783, 0.5673, 0.71298, 0.86383, 1.436" \
                  "0.95494, 0.93759, 0.93307, 0.94227, 0.98175, 1.0391, 1.4606");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.040873, 0.048604, 0.057212, 0.067089, 0.088379, 0.12114, 0.53061" \
                  "0.054855, 0.067517, 0.078711, 0.08868, 0.10785, 0.13579, 0.51835" \
                  "0.066404, 0.082092, 0.095715, 0.10859, 0.12962, 0.15446, 0.51059" \
                  "0.11119, 0.13748, 0.16057, 0.18199, 0.21593, 0.24951, 0.49639" \
                  "0.15485, 0.18895, 0.21922, 0.24758, 0.29269, 0.33666, 0.53787" \
                  "0.19422, 0.23374, 0.26891, 0.302, 0.35499, 0.40681, 0.6205" \
                  "0.36976, 0.42215, 0.47005, 0.51499, 0.58649, 0.6567, 0.94307");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.019591, 0.032523, 0.058013, 0.15067, 0.63334, 1.1296, 2.4984" \
                  "0.030034, 0.042555, 0.061084, 0.11721, 0.54841, 1.0671, 2.4652" \
                  "0.038376, 0.053335, 0.07164, 0.11039, 0.48429, 1.0164, 2.4349" \
                  "0.077914, 0.099624, 0.12335, 0.15278, 0.31066, 0.81317, 2.3262" \
                  "0.12193, 0.14949, 0.17961, 0.21333, 0.29266, 0.62133, 2.2269" \
                  "0.16462, 0.19579, 0.2306, 0.26923, 0.34663, 0.49986, 2.1413" \
                  "0.37171, 0.40853, 0.4522, 0.50279, 0.60033, 0.71257, 1.7683");
        }
      }
    }
  }
  cell (fscl2cmos) {
    area : 134.4672;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (VBN) { direction : input; }
    pin (VBP) { direction : input; }
    cell_leakage_power : 149782.7;
    leakage_power () {
      when : "!A&A_N";
      value : 149782.7;
    }
    leakage_power () {
      when : "A&!A_N";
      value : 149782.7;
    }
    pin (A) {
      direction : input;
      capacitance : 0.005167;
      rise_capacitance : 0.0054177;
      fall_capacitance : 0.0049163;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.005305;
      rise_capacitance : 0.0055795;
      fall_capacitance : 0.0050304;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (grid_6x6) {
          index_1 ("0.05, 0.15, 0.4, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.02, 0.04");
          values ("1.4375, 1.4524, 1.4658, 1.5103, 1.5684, 1.6588" \
                  "1.4082, 1.4231, 1.4364, 1.481, 1.5391, 1.6295" \
                  "1.3946, 1.4095, 1.4228, 1.4674, 1.5255, 1.616" \
                  "1.3876, 1.4024, 1.4158, 1.4603, 1.5183, 1.6088" \
                  "1.4001, 1.4147, 1.4279, 1.4718, 1.5289, 1.6179" \
                  "1.419, 1.4338, 1.4471, 1.4912, 1.5488, 1.6385");
        }
        rise_transition (grid_6x6) {
          index_1 ("0.05, 0.15, 0.4, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.02, 0.04");
          values ("0.15285, 0.16344, 0.17347, 0.20785, 0.25314, 0.32454" \
                  "0.15332, 0.16404, 0.17401, 0.2083, 0.25349, 0.32482" \
                  "0.15339, 0.16401, 0.174, 0.20835, 0.25349, 0.32482" \
                  "0.15281, 0.16352, 0.17348, 0.20778, 0.25311, 0.32443" \
                  "0.14873, 0.15932, 0.16924, 0.20298, 0.24748, 0.31816" \
                  "0.15112, 0.16172, 0.17176, 0.20565, 0.25044, 0.32112");
        }
        cell_fall (grid_6x6) {
          index_1 ("0.05, 0.15, 0.4, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.02, 0.04");
          values ("1.4335, 1.4482, 1.4616, 1.5073, 1.5687, 1.6671" \
                  "1.4049, 1.4196, 1.433, 1.4786, 1.54, 1.6382" \
                  "1.3909, 1.4056, 1.419, 1.4647, 1.5261, 1.6243" \
                  "1.3823, 1.3969, 1.4103, 1.4561, 1.5175, 1.616" \
                  "1.4041, 1.4185, 1.4317, 1.4768, 1.5373, 1.6344" \
                  "1.4441, 1.4586, 1.472, 1.5174, 1.5783, 1.6759");
        }
        fall_transition (grid_6x6) {
          index_1 ("0.05, 0.15, 0.4, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.02, 0.04");
          values ("0.19983, 0.21179, 0.22284, 0.26008, 0.30855, 0.3839" \
                  "0.20003, 0.21208, 0.22313, 0.2604, 0.30875, 0.38397" \
                  "0.20017, 0.21221, 0.22324, 0.26058, 0.30898, 0.38422" \
                  "0.19987, 0.21187, 0.22298, 0.26035, 0.30895, 0.38423" \
                  "0.19306, 0.20505, 0.21594, 0.25281, 0.30083, 0.37616" \
                  "0.1967, 0.20874, 0.21972, 0.2568, 0.30481, 0.37939");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x6) {
          index_1 ("0.05, 0.15, 0.4, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.02, 0.04");
          values ("0.41484, 0.40994, 0.40522, 0.38778, 0.36253, 0.32345" \
                  "0.41511, 0.41017, 0.40543, 0.38793, 0.36262, 0.32349" \
                  "0.41547, 0.41047, 0.40567, 0.38804, 0.36265, 0.32345" \
                  "0.41287, 0.40775, 0.40286, 0.38501, 0.35946, 0.32024" \
                  "0.40569, 0.40048, 0.39553, 0.37761, 0.35221, 0.31358" \
                  "0.4138, 0.4085, 0.40346, 0.38524, 0.35948, 0.32039");
        }
        fall_power (energy_6x6) {
          index_1 ("0.05, 0.15, 0.4, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.02, 0.04");
          values ("0.52919, 0.52547, 0.5217, 0.50732, 0.48633, 0.45296" \
                  "0.53031, 0.52644, 0.52259, 0.50803, 0.48686, 0.45318" \
                  "0.53247, 0.52838, 0.52439, 0.50954, 0.48815, 0.45429" \
                  "0.53262, 0.5282, 0.52398, 0.50863, 0.48688, 0.45276" \
                  "0.52644, 0.52183, 0.51747, 0.50189, 0.48016, 0.44644" \
                  "0.53878, 0.53396, 0.52943, 0.51329, 0.49093, 0.45644");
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
  cell (fill_3) {
    area : 13.9104;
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
