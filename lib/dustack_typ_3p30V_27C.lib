library (dustack_typ_3p30V_27C) {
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
  nom_temperature : 27;
  nom_voltage : 3.3;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (typ_3p30V_27C) {
    process : 1;
    temperature : 27;
    voltage : 3.3;
  }
  default_operating_conditions : typ_3p30V_27C;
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
    cell_leakage_power : 149977.4;
    leakage_power () {
      when : "!A&A_N";
      value : 149977.4;
    }
    leakage_power () {
      when : "A&!A_N";
      value : 149977.4;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0052694;
      rise_capacitance : 0.0052688;
      fall_capacitance : 0.0052701;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0050926;
      rise_capacitance : 0.0050919;
      fall_capacitance : 0.0050933;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.14725, 0.17629, 0.20551, 0.26421, 0.32303, 0.51912, 0.91108" \
                  "0.11751, 0.14622, 0.17411, 0.2311, 0.28915, 0.48437, 0.87545" \
                  "0.10236, 0.13149, 0.16085, 0.22022, 0.27666, 0.46926, 0.85852" \
                  "0.10497, 0.13245, 0.15991, 0.21621, 0.274, 0.46539, 0.85231" \
                  "0.11529, 0.14259, 0.16948, 0.22278, 0.27683, 0.465, 0.84783" \
                  "0.11914, 0.14815, 0.17635, 0.23108, 0.28475, 0.46692, 0.84778" \
                  "0.078971, 0.11803, 0.15525, 0.22523, 0.29065, 0.4889, 0.85493");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.24097, 0.29358, 0.34638, 0.45204, 0.55759, 0.90889, 1.6112" \
                  "0.26472, 0.30983, 0.35789, 0.45809, 0.56029, 0.90753, 1.6096" \
                  "0.31496, 0.34578, 0.38377, 0.47233, 0.56919, 0.91034, 1.6074" \
                  "0.36341, 0.3872, 0.41479, 0.49105, 0.58113, 0.91307, 1.6068" \
                  "0.43273, 0.44327, 0.46778, 0.53766, 0.61784, 0.92529, 1.607" \
                  "0.47207, 0.48936, 0.51371, 0.57764, 0.6546, 0.94736, 1.6089" \
                  "0.78429, 0.79913, 0.81718, 0.8603, 0.91107, 1.1298, 1.7013");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.17931, 0.22278, 0.26526, 0.34736, 0.42719, 0.6877, 1.2028" \
                  "0.14064, 0.16393, 0.19516, 0.27647, 0.36286, 0.63529, 1.1581" \
                  "0.16223, 0.18548, 0.20842, 0.25369, 0.32048, 0.59894, 1.1304" \
                  "0.17648, 0.20258, 0.2284, 0.27976, 0.33098, 0.57622, 1.1142" \
                  "0.20547, 0.23396, 0.26227, 0.31919, 0.37669, 0.57118, 1.0876" \
                  "0.23045, 0.26035, 0.28975, 0.34826, 0.40741, 0.61056, 1.0675" \
                  "0.32879, 0.36433, 0.39872, 0.46504, 0.52915, 0.73728, 1.1692");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.45422, 0.55248, 0.64953, 0.84107, 1.03, 1.6494, 2.8758" \
                  "0.32016, 0.44522, 0.55673, 0.76727, 0.9712, 1.6302, 2.8751" \
                  "0.19815, 0.32678, 0.46742, 0.70033, 0.91309, 1.5821, 2.8672" \
                  "0.23712, 0.28136, 0.38873, 0.64832, 0.87231, 1.552, 2.8392" \
                  "0.33074, 0.37847, 0.42844, 0.5475, 0.7883, 1.5034, 2.795" \
                  "0.41382, 0.46242, 0.51408, 0.62394, 0.74027, 1.4654, 2.7684" \
                  "0.8266, 0.86829, 0.91292, 1.0116, 1.122, 1.5457, 2.7127");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("-0.011008, -0.02734, -0.043673, -0.076339, -0.10901, -0.21789, -0.43566" \
                  "-0.011014, -0.027345, -0.043677, -0.076343, -0.10901, -0.21789, -0.43566" \
                  "-0.011015, -0.027347, -0.043679, -0.076344, -0.10901, -0.21789, -0.43566" \
                  "-0.011016, -0.027347, -0.043679, -0.076344, -0.10901, -0.2179, -0.43567" \
                  "-0.011012, -0.027344, -0.043677, -0.076343, -0.10901, -0.2179, -0.43567" \
                  "-0.011011, -0.027343, -0.043676, -0.076342, -0.10901, -0.2179, -0.43567" \
                  "-0.011, -0.027334, -0.043668, -0.076336, -0.109, -0.21789, -0.43567");
        }
        fall_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("-0.010748, -0.02708, -0.043412, -0.076078, -0.10874, -0.21763, -0.4354" \
                  "-0.010754, -0.027085, -0.043417, -0.076082, -0.10875, -0.21763, -0.4354" \
                  "-0.010756, -0.027086, -0.043418, -0.076083, -0.10875, -0.21763, -0.4354" \
                  "-0.010756, -0.027087, -0.043419, -0.076083, -0.10875, -0.21763, -0.43541" \
                  "-0.010753, -0.027084, -0.043417, -0.076083, -0.10875, -0.21764, -0.43541" \
                  "-0.010751, -0.027083, -0.043416, -0.076082, -0.10875, -0.21764, -0.43541" \
                  "-0.01074, -0.027073, -0.043407, -0.076076, -0.10874, -0.21763, -0.43541");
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
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.15637, 0.18542, 0.21468, 0.27343, 0.33228, 0.52832, 0.92008" \
                  "0.12709, 0.1542, 0.182, 0.23917, 0.29744, 0.493, 0.88414" \
                  "0.11164, 0.14044, 0.16939, 0.22757, 0.28336, 0.47686, 0.86664" \
                  "0.11291, 0.14031, 0.16782, 0.22399, 0.28123, 0.47199, 0.8599" \
                  "0.12151, 0.14898, 0.17602, 0.22965, 0.28395, 0.4717, 0.85427" \
                  "0.1245, 0.15373, 0.18211, 0.23718, 0.29113, 0.47389, 0.85326" \
                  "0.082882, 0.12211, 0.15948, 0.22973, 0.29538, 0.49424, 0.86123");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.25557, 0.30871, 0.36179, 0.46763, 0.57319, 0.92423, 1.6262" \
                  "0.27122, 0.31815, 0.3675, 0.46923, 0.57243, 0.92224, 1.6245" \
                  "0.31262, 0.34651, 0.38721, 0.47937, 0.5783, 0.92203, 1.6221" \
                  "0.35697, 0.38188, 0.41313, 0.49469, 0.5877, 0.92335, 1.6198" \
                  "0.42015, 0.43738, 0.46531, 0.53793, 0.61937, 0.93274, 1.6178" \
                  "0.46443, 0.48525, 0.51207, 0.57871, 0.65681, 0.95213, 1.6183" \
                  "0.78321, 0.79849, 0.81701, 0.8609, 0.91259, 1.1335, 1.7053");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.17538, 0.2166, 0.25785, 0.33888, 0.41827, 0.67818, 1.1928" \
                  "0.14139, 0.1643, 0.19457, 0.27257, 0.35706, 0.62726, 1.1488" \
                  "0.16214, 0.18531, 0.20835, 0.25378, 0.31924, 0.59313, 1.1221" \
                  "0.17628, 0.20206, 0.22772, 0.27919, 0.33082, 0.5725, 1.1069" \
                  "0.20529, 0.23332, 0.26126, 0.31772, 0.3751, 0.57051, 1.0826" \
                  "0.23017, 0.25972, 0.28879, 0.34673, 0.4055, 0.60861, 1.0647" \
                  "0.3284, 0.36369, 0.39788, 0.46388, 0.52769, 0.73492, 1.166");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.41915, 0.51922, 0.6173, 0.80995, 0.99955, 1.6203, 2.8483" \
                  "0.28666, 0.41457, 0.5274, 0.73867, 0.94266, 1.6015, 2.8474" \
                  "0.19595, 0.30764, 0.44379, 0.67567, 0.88787, 1.5557, 2.8397" \
                  "0.23564, 0.27954, 0.37631, 0.62766, 0.84984, 1.5276, 2.8132" \
                  "0.3264, 0.37477, 0.42549, 0.54258, 0.77362, 1.4825, 2.772" \
                  "0.40845, 0.45722, 0.5093, 0.62045, 0.73755, 1.4481, 2.7475" \
                  "0.82284, 0.86389, 0.90803, 1.006, 1.1162, 1.5414, 2.7016");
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
    cell_leakage_power : 149977.6;
    leakage_power () {
      when : "!A&A_N&!B&B_N";
      value : 149978.4;
    }
    leakage_power () {
      when : "!A&A_N&B&!B_N";
      value : 149976.7;
    }
    leakage_power () {
      when : "A&!A_N&!B&B_N";
      value : 149978.4;
    }
    leakage_power () {
      when : "A&!A_N&B&!B_N";
      value : 149976.7;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0076792;
      rise_capacitance : 0.0076778;
      fall_capacitance : 0.0076805;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0075825;
      rise_capacitance : 0.0075807;
      fall_capacitance : 0.0075844;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0082785;
      rise_capacitance : 0.0085865;
      fall_capacitance : 0.0079704;
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.007197;
      rise_capacitance : 0.0071945;
      fall_capacitance : 0.0071995;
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
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.23215, 0.26139, 0.29067, 0.40797, 0.50575, 0.60351, 0.99441" \
                  "0.18341, 0.21067, 0.23848, 0.35274, 0.44961, 0.54696, 0.93709" \
                  "0.12376, 0.15548, 0.18617, 0.29743, 0.39113, 0.48722, 0.87603" \
                  "0.07415, 0.107, 0.13834, 0.25744, 0.35258, 0.44488, 0.83075" \
                  "0.020213, 0.059818, 0.094784, 0.21386, 0.30709, 0.40109, 0.77865" \
                  "0.0305, 0.06723, 0.10051, 0.21642, 0.30571, 0.3954, 0.76803" \
                  "0.11206, 0.14019, 0.16789, 0.27608, 0.36383, 0.45, 0.79379");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.36331, 0.4161, 0.46878, 0.67895, 0.85387, 1.0289, 1.73" \
                  "0.37678, 0.42504, 0.47404, 0.67406, 0.84763, 1.0239, 1.7273" \
                  "0.40544, 0.44915, 0.49533, 0.69002, 0.85695, 1.0263, 1.7203" \
                  "0.4569, 0.4903, 0.52896, 0.70881, 0.86925, 1.0341, 1.7196" \
                  "0.61708, 0.64497, 0.67601, 0.81304, 0.94101, 1.0819, 1.7232" \
                  "0.82804, 0.8412, 0.85829, 0.95325, 1.0501, 1.1559, 1.7365" \
                  "1.6719, 1.6163, 1.564, 1.3997, 1.3641, 1.4095, 1.8688");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.24312, 0.27856, 0.31563, 0.47223, 0.60497, 0.73681, 1.256" \
                  "0.20076, 0.22215, 0.24627, 0.37114, 0.50119, 0.63854, 1.1765" \
                  "0.2194, 0.23199, 0.24439, 0.31356, 0.403, 0.52365, 1.08" \
                  "0.23674, 0.25262, 0.26809, 0.328, 0.38176, 0.46235, 0.99647" \
                  "0.2577, 0.27825, 0.29827, 0.37572, 0.43922, 0.50304, 0.86612" \
                  "0.27738, 0.30064, 0.32338, 0.41153, 0.48392, 0.55657, 0.8571" \
                  "0.37047, 0.40102, 0.43082, 0.54473, 0.63595, 0.72605, 1.0928");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.56839, 0.67443, 0.77733, 1.1724, 1.4921, 1.8076, 3.0494" \
                  "0.30799, 0.43611, 0.56985, 1.0409, 1.3927, 1.7307, 3.0236" \
                  "0.16552, 0.21092, 0.28126, 0.8106, 1.2157, 1.5835, 2.9511" \
                  "0.18375, 0.20223, 0.22876, 0.56657, 1.0423, 1.4447, 2.853" \
                  "0.26262, 0.28786, 0.31386, 0.42561, 0.68086, 1.1696, 2.6906" \
                  "0.33921, 0.36781, 0.39761, 0.52698, 0.64607, 0.93809, 2.581" \
                  "0.7186, 0.75167, 0.7863, 0.94122, 1.0884, 1.2484, 2.1309");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("-0.010225, -0.026555, -0.042887, -0.10822, -0.16266, -0.21711, -0.43488" \
                  "-0.010239, -0.026568, -0.042898, -0.10823, -0.16267, -0.21711, -0.43488" \
                  "-0.010234, -0.026565, -0.042897, -0.10823, -0.16267, -0.21711, -0.43488" \
                  "-0.010224, -0.026558, -0.042893, -0.10823, -0.16267, -0.21712, -0.43489" \
                  "-0.010199, -0.026537, -0.042876, -0.10822, -0.16267, -0.21712, -0.4349" \
                  "-0.01019, -0.026529, -0.042869, -0.10822, -0.16267, -0.21712, -0.4349" \
                  "-0.010189, -0.026526, -0.042863, -0.10821, -0.16266, -0.21711, -0.4349");
        }
        fall_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("-0.011521, -0.027859, -0.044195, -0.10953, -0.16398, -0.21842, -0.43619" \
                  "-0.011539, -0.027873, -0.044207, -0.10954, -0.16398, -0.21843, -0.4362" \
                  "-0.011541, -0.027874, -0.044208, -0.10954, -0.16399, -0.21843, -0.4362" \
                  "-0.011537, -0.027869, -0.044204, -0.10954, -0.16399, -0.21843, -0.43621" \
                  "-0.011521, -0.027857, -0.044194, -0.10954, -0.16399, -0.21844, -0.43621" \
                  "-0.011515, -0.027851, -0.044188, -0.10953, -0.16399, -0.21844, -0.43621" \
                  "-0.01151, -0.027844, -0.04418, -0.10953, -0.16398, -0.21843, -0.43621");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.24775, 0.28103, 0.31368, 0.43921, 0.54107, 0.64222, 1.045" \
                  "0.2019, 0.2346, 0.26679, 0.39116, 0.49257, 0.59346, 0.99578" \
                  "0.17145, 0.2071, 0.2409, 0.36263, 0.46283, 0.56309, 0.96438" \
                  "0.16488, 0.19806, 0.23167, 0.35737, 0.45518, 0.55411, 0.95335" \
                  "0.18308, 0.21306, 0.24335, 0.36246, 0.45916, 0.55727, 0.95037" \
                  "0.20451, 0.23423, 0.26375, 0.37748, 0.4705, 0.56542, 0.95637" \
                  "0.26342, 0.2984, 0.33139, 0.45155, 0.54524, 0.637, 1.0061");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.41932, 0.47164, 0.52394, 0.73415, 0.90938, 1.0836, 1.7765" \
                  "0.43141, 0.48159, 0.53201, 0.73535, 0.90933, 1.0835, 1.7763" \
                  "0.45863, 0.50267, 0.54868, 0.74607, 0.91709, 1.088, 1.7749" \
                  "0.50286, 0.53674, 0.57469, 0.75497, 0.92143, 1.0917, 1.7735" \
                  "0.59597, 0.61047, 0.63552, 0.78232, 0.93579, 1.0988, 1.7748" \
                  "0.63303, 0.64471, 0.66763, 0.81307, 0.95654, 1.112, 1.7752" \
                  "0.82615, 0.84829, 0.87258, 0.98898, 1.1057, 1.2353, 1.8288");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.19323, 0.236, 0.27928, 0.44661, 0.58087, 0.71326, 1.2353" \
                  "0.16176, 0.18658, 0.21839, 0.38515, 0.52658, 0.66357, 1.1943" \
                  "0.19021, 0.20966, 0.22907, 0.33836, 0.47917, 0.62107, 1.162" \
                  "0.20875, 0.2315, 0.25425, 0.34406, 0.4499, 0.59032, 1.1398" \
                  "0.23658, 0.26333, 0.29014, 0.39789, 0.48825, 0.57889, 1.0998" \
                  "0.25618, 0.28469, 0.31317, 0.42809, 0.52522, 0.62316, 1.0662" \
                  "0.31654, 0.35032, 0.38339, 0.51137, 0.61608, 0.72132, 1.156");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.59379, 0.69704, 0.79882, 1.1938, 1.5107, 1.8203, 3.0334" \
                  "0.46091, 0.58227, 0.69596, 1.1221, 1.462, 1.7896, 3.0312" \
                  "0.30727, 0.45964, 0.59398, 1.0496, 1.3951, 1.7282, 3.0155" \
                  "0.27385, 0.35726, 0.50007, 0.99529, 1.3504, 1.6872, 2.9759" \
                  "0.37361, 0.41849, 0.46417, 0.87827, 1.2655, 1.6168, 2.9143" \
                  "0.4549, 0.50372, 0.5539, 0.77959, 1.1843, 1.556, 2.8743" \
                  "0.80934, 0.85681, 0.90717, 1.1314, 1.3372, 1.5532, 2.7415");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("-0.014178, -0.030527, -0.04687, -0.11222, -0.16666, -0.22111, -0.43888" \
                  "-0.014186, -0.030532, -0.046872, -0.11222, -0.16666, -0.22111, -0.43888" \
                  "-0.01419, -0.030533, -0.046873, -0.11221, -0.16666, -0.22111, -0.43888" \
                  "-0.014197, -0.030538, -0.046876, -0.11222, -0.16666, -0.22111, -0.43889" \
                  "-0.014207, -0.030545, -0.046881, -0.11222, -0.16666, -0.22111, -0.43889" \
                  "-0.014213, -0.030549, -0.046884, -0.11222, -0.16667, -0.22112, -0.43889" \
                  "-0.014221, -0.030555, -0.046889, -0.11222, -0.16667, -0.22111, -0.43889");
        }
        fall_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("-0.0089008, -0.025213, -0.04153, -0.10682, -0.16123, -0.21565, -0.43336" \
                  "-0.0088965, -0.02521, -0.041527, -0.10682, -0.16123, -0.21565, -0.43336" \
                  "-0.0088926, -0.025206, -0.041524, -0.10681, -0.16123, -0.21565, -0.43336" \
                  "-0.0088874, -0.025202, -0.041521, -0.10681, -0.16123, -0.21565, -0.43337" \
                  "-0.008874, -0.025191, -0.041512, -0.10681, -0.16123, -0.21566, -0.43337" \
                  "-0.0088635, -0.025182, -0.041504, -0.1068, -0.16123, -0.21565, -0.43337" \
                  "-0.0088224, -0.025146, -0.041471, -0.10678, -0.16121, -0.21564, -0.43336");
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
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.16752, 0.19673, 0.226, 0.34356, 0.44179, 0.54006, 0.93285" \
                  "0.12367, 0.15, 0.1772, 0.29044, 0.3874, 0.4852, 0.87737" \
                  "0.056695, 0.089883, 0.12168, 0.24025, 0.33257, 0.42854, 0.81926" \
                  "0.008928, 0.045554, 0.079231, 0.20049, 0.29747, 0.39087, 0.77752" \
                  "-0.055305, -0.0049879, 0.037421, 0.16692, 0.25998, 0.35306, 0.73106" \
                  "-0.030921, 0.011861, 0.049445, 0.17326, 0.26342, 0.35214, 0.72243" \
                  "0.059811, 0.090485, 0.12004, 0.23237, 0.32203, 0.40938, 0.75326");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.26424, 0.31745, 0.37073, 0.58365, 0.76044, 0.93679, 1.6401" \
                  "0.28379, 0.33127, 0.38027, 0.58269, 0.75475, 0.93166, 1.6376" \
                  "0.32443, 0.36184, 0.4045, 0.5967, 0.7651, 0.93591, 1.6307" \
                  "0.3743, 0.41333, 0.45355, 0.62068, 0.78013, 0.94484, 1.6312" \
                  "0.57369, 0.59327, 0.61781, 0.74628, 0.86619, 1.0028, 1.6357" \
                  "0.80823, 0.81301, 0.82263, 0.89786, 0.98716, 1.087, 1.6513" \
                  "1.7193, 1.6549, 1.5943, 1.3931, 1.323, 1.3501, 1.7886");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.20242, 0.24102, 0.28084, 0.44439, 0.57973, 0.71299, 1.235" \
                  "0.17553, 0.19644, 0.21989, 0.34357, 0.4745, 0.6133, 1.1544" \
                  "0.2013, 0.21591, 0.22984, 0.29381, 0.37811, 0.49539, 1.0543" \
                  "0.21417, 0.23161, 0.24834, 0.31169, 0.36377, 0.43788, 0.96573" \
                  "0.2253, 0.24751, 0.26888, 0.34995, 0.41534, 0.48055, 0.82896" \
                  "0.23776, 0.26309, 0.28743, 0.37969, 0.4541, 0.52821, 0.83326" \
                  "0.31514, 0.34796, 0.37977, 0.49962, 0.59391, 0.68602, 1.0568");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.50351, 0.60839, 0.70853, 1.0931, 1.4066, 1.7173, 2.947" \
                  "0.19494, 0.31235, 0.46196, 0.95802, 1.309, 1.6441, 2.9245" \
                  "0.12756, 0.15572, 0.20022, 0.6966, 1.1223, 1.4933, 2.8543" \
                  "0.15921, 0.17797, 0.1963, 0.42222, 0.92508, 1.3448, 2.7553" \
                  "0.22836, 0.25342, 0.2791, 0.38948, 0.55056, 1.0288, 2.5891" \
                  "0.29923, 0.32739, 0.35669, 0.48419, 0.60273, 0.79832, 2.4769" \
                  "0.67956, 0.7101, 0.74248, 0.89033, 1.0338, 1.1918, 2.0097");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.27701, 0.3091, 0.34071, 0.46417, 0.56501, 0.66489, 1.0606" \
                  "0.2471, 0.27937, 0.31107, 0.4346, 0.53538, 0.63515, 1.0303" \
                  "0.22402, 0.25744, 0.28993, 0.41467, 0.51574, 0.61557, 1.0103" \
                  "0.21251, 0.2459, 0.27835, 0.40361, 0.50512, 0.6051, 0.99945" \
                  "0.20065, 0.23399, 0.26637, 0.39094, 0.49177, 0.59116, 0.98512" \
                  "0.19239, 0.22624, 0.25894, 0.38357, 0.48411, 0.58338, 0.97531" \
                  "0.12158, 0.16163, 0.2, 0.34099, 0.4484, 0.55066, 0.942");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.30969, 0.36171, 0.41348, 0.61979, 0.79213, 0.96533, 1.6648" \
                  "0.3222, 0.37183, 0.42182, 0.62409, 0.79469, 0.96675, 1.6642" \
                  "0.33924, 0.38647, 0.43458, 0.63216, 0.80046, 0.97087, 1.6649" \
                  "0.35912, 0.40324, 0.44892, 0.64073, 0.80632, 0.97498, 1.6663" \
                  "0.41141, 0.44731, 0.48669, 0.66422, 0.82282, 0.98666, 1.6689" \
                  "0.4645, 0.49476, 0.52947, 0.69228, 0.84383, 1.0026, 1.6734" \
                  "0.74253, 0.76155, 0.78407, 0.8997, 1.0182, 1.15, 1.746");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.63294, 0.6693, 0.70537, 0.84931, 0.97025, 1.0924, 1.5893" \
                  "0.58151, 0.61796, 0.65412, 0.7985, 0.91974, 1.042, 1.5395" \
                  "0.54047, 0.5774, 0.61405, 0.76015, 0.8825, 1.0057, 1.505" \
                  "0.51849, 0.55474, 0.59125, 0.73848, 0.86232, 0.98676, 1.489" \
                  "0.51603, 0.54792, 0.58143, 0.71846, 0.84097, 0.96661, 1.4741" \
                  "0.5303, 0.55986, 0.59008, 0.71904, 0.8384, 0.95999, 1.4681" \
                  "0.59922, 0.63483, 0.66969, 0.80509, 0.91621, 1.0279, 1.4904");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.52967, 0.61488, 0.70134, 1.0556, 1.3577, 1.6635, 2.8975" \
                  "0.52913, 0.61428, 0.7007, 1.0551, 1.3573, 1.6632, 2.8974" \
                  "0.51709, 0.60366, 0.69135, 1.0494, 1.3536, 1.6608, 2.8971" \
                  "0.47917, 0.57088, 0.66286, 1.0324, 1.3422, 1.6532, 2.8957" \
                  "0.40422, 0.50188, 0.60083, 0.9904, 1.3102, 1.6285, 2.8867" \
                  "0.36609, 0.46376, 0.55828, 0.95709, 1.2834, 1.6057, 2.8745" \
                  "0.48826, 0.55666, 0.62675, 0.92825, 1.2137, 1.5486, 2.827");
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
    cell_leakage_power : 180459;
    leakage_power () {
      when : "!A";
      value : 180448.3;
    }
    leakage_power () {
      when : "A";
      value : 180469.7;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0012092;
      rise_capacitance : 0.001209;
      fall_capacitance : 0.0012094;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.12329, 0.17559, 0.23086, 0.28701, 0.38044, 0.47299, 0.83901" \
                  "0.14302, 0.19122, 0.24471, 0.30039, 0.39402, 0.48699, 0.85362" \
                  "0.17826, 0.21959, 0.26722, 0.32047, 0.41347, 0.50684, 0.87438" \
                  "0.20926, 0.25177, 0.29629, 0.3433, 0.4325, 0.52576, 0.89461" \
                  "0.27048, 0.31537, 0.36158, 0.40899, 0.48987, 0.57299, 0.94036" \
                  "0.3222, 0.37004, 0.41723, 0.46524, 0.54724, 0.63084, 0.98278" \
                  "0.5284, 0.5917, 0.64956, 0.70381, 0.78979, 0.87398, 1.2201");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.25442, 0.35645, 0.45671, 0.55534, 0.7184, 0.88221, 1.5618" \
                  "0.24435, 0.34367, 0.44416, 0.54438, 0.71103, 0.87736, 1.5607" \
                  "0.24275, 0.33861, 0.4367, 0.53507, 0.69949, 0.86618, 1.5579" \
                  "0.24145, 0.33651, 0.43381, 0.53123, 0.69409, 0.85884, 1.5508" \
                  "0.26842, 0.34254, 0.43099, 0.52882, 0.69047, 0.8527, 1.5318" \
                  "0.30588, 0.3725, 0.44906, 0.53333, 0.69151, 0.8532, 1.5227" \
                  "0.52271, 0.56425, 0.61744, 0.68057, 0.8008, 0.93268, 1.5277");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.55014, 0.61844, 0.68616, 0.75382, 0.86698, 0.98097, 1.448" \
                  "0.49508, 0.56356, 0.63141, 0.69918, 0.81242, 0.9264, 1.3931" \
                  "0.43024, 0.49891, 0.56711, 0.63513, 0.74858, 0.86264, 1.329" \
                  "0.3638, 0.43332, 0.50333, 0.5728, 0.68776, 0.80264, 1.2699" \
                  "0.27081, 0.33579, 0.40051, 0.46514, 0.57315, 0.68727, 1.1612" \
                  "0.2193, 0.28388, 0.34887, 0.41412, 0.5235, 0.6337, 1.0963" \
                  "0.085605, 0.1488, 0.21, 0.27084, 0.37426, 0.48121, 0.93164");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.46206, 0.61169, 0.76673, 0.92673, 1.2041, 1.4924, 2.6857" \
                  "0.46461, 0.61379, 0.76818, 0.92754, 1.2041, 1.4918, 2.6845" \
                  "0.4709, 0.61887, 0.7721, 0.93046, 1.2056, 1.4923, 2.6836" \
                  "0.45697, 0.60791, 0.76307, 0.923, 1.2006, 1.4898, 2.6834" \
                  "0.41624, 0.56818, 0.73478, 0.89932, 1.1794, 1.469, 2.67" \
                  "0.4358, 0.57255, 0.71444, 0.87977, 1.1684, 1.4604, 2.6619" \
                  "0.61154, 0.72879, 0.85983, 1.0003, 1.2491, 1.5105, 2.6526");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("-0.0091247, -0.041708, -0.074349, -0.107, -0.16144, -0.21587, -0.43359" \
                  "-0.0091269, -0.041715, -0.074357, -0.10701, -0.16144, -0.21587, -0.4336" \
                  "-0.0091254, -0.04172, -0.074364, -0.10702, -0.16145, -0.21588, -0.4336" \
                  "-0.0091313, -0.041729, -0.074374, -0.10703, -0.16146, -0.21589, -0.43363" \
                  "-0.0091362, -0.041746, -0.074393, -0.10705, -0.16148, -0.21592, -0.43365" \
                  "-0.0091402, -0.04176, -0.07441, -0.10707, -0.16151, -0.21594, -0.43367" \
                  "-0.0091712, -0.041821, -0.074481, -0.10714, -0.16158, -0.21602, -0.43375");
        }
        fall_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("-0.012385, -0.045094, -0.07778, -0.11046, -0.16492, -0.21938, -0.43718" \
                  "-0.012395, -0.045096, -0.077779, -0.11046, -0.16492, -0.21938, -0.43719" \
                  "-0.012406, -0.045098, -0.077778, -0.11046, -0.16492, -0.21937, -0.43718" \
                  "-0.012412, -0.0451, -0.07778, -0.11046, -0.16492, -0.21937, -0.43719" \
                  "-0.012421, -0.045104, -0.077782, -0.11046, -0.16492, -0.21938, -0.43719" \
                  "-0.012426, -0.045106, -0.077784, -0.11046, -0.16493, -0.21938, -0.43719" \
                  "-0.01245, -0.045128, -0.077804, -0.11048, -0.16494, -0.21939, -0.4372");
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
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.13958, 0.2075, 0.27429, 0.33805, 0.44017, 0.54195, 0.95365" \
                  "0.087496, 0.15975, 0.22328, 0.28536, 0.38625, 0.4875, 0.8988" \
                  "0.0058229, 0.082402, 0.15759, 0.2278, 0.32526, 0.42507, 0.83496" \
                  "-0.054954, 0.017174, 0.089271, 0.15807, 0.2662, 0.36994, 0.77714" \
                  "-0.17152, -0.090585, -0.015841, 0.05199, 0.15502, 0.25776, 0.6756" \
                  "-0.26805, -0.16382, -0.069281, 0.0073398, 0.10916, 0.20616, 0.61456" \
                  "-0.26425, -0.21055, -0.15467, -0.098518, -0.0071579, 0.081242, 0.43822");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.2138, 0.32399, 0.43051, 0.54097, 0.72765, 0.91164, 1.6189" \
                  "0.24749, 0.34464, 0.44377, 0.54813, 0.72588, 0.911, 1.6201" \
                  "0.28106, 0.36679, 0.46253, 0.56715, 0.74764, 0.92695, 1.6206" \
                  "0.27072, 0.38023, 0.47857, 0.57797, 0.75672, 0.93663, 1.6315" \
                  "0.3436, 0.42119, 0.51263, 0.61618, 0.79231, 0.95981, 1.6428" \
                  "0.52031, 0.55527, 0.61813, 0.69977, 0.85534, 1.0202, 1.6522" \
                  "1.2606, 1.2365, 1.2243, 1.2244, 1.2509, 1.3002, 1.719");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.049466, 0.061906, 0.075936, 0.092309, 0.12695, 0.17563, 0.61116" \
                  "0.086846, 0.10567, 0.12206, 0.13664, 0.1664, 0.2076, 0.60574" \
                  "0.1215, 0.14762, 0.1704, 0.19151, 0.2251, 0.25966, 0.60745" \
                  "0.15188, 0.18353, 0.2113, 0.23709, 0.27789, 0.31799, 0.61483" \
                  "0.21735, 0.25848, 0.29484, 0.32884, 0.38286, 0.43542, 0.67025" \
                  "0.27763, 0.32527, 0.36755, 0.40712, 0.47027, 0.53192, 0.78303" \
                  "0.55466, 0.6171, 0.67452, 0.72842, 0.81351, 0.89609, 1.2302");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.026052, 0.048636, 0.086202, 0.15982, 0.5722, 1.1437, 2.7552" \
                  "0.048506, 0.064637, 0.089782, 0.13914, 0.4467, 1.0325, 2.7025" \
                  "0.074705, 0.096631, 0.12088, 0.15369, 0.35317, 0.91615, 2.6382" \
                  "0.099757, 0.1256, 0.15369, 0.18685, 0.3122, 0.80857, 2.5829" \
                  "0.15802, 0.1904, 0.22588, 0.26539, 0.35088, 0.60316, 2.4681" \
                  "0.21509, 0.25134, 0.29197, 0.33709, 0.42569, 0.5578, 2.3651" \
                  "0.49436, 0.53695, 0.58638, 0.64348, 0.75428, 0.88224, 1.8768");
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
    cell_leakage_power : 134993.1;
    leakage_power () {
      when : "!A&A_N";
      value : 134993.1;
    }
    leakage_power () {
      when : "A&!A_N";
      value : 134993.1;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0053297;
      rise_capacitance : 0.005564;
      fall_capacitance : 0.0050954;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0054792;
      rise_capacitance : 0.005736;
      fall_capacitance : 0.0052224;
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
          values ("1.5197, 1.5378, 1.5541, 1.6081, 1.6791, 1.7916" \
                  "1.4928, 1.5109, 1.5272, 1.5812, 1.6522, 1.7648" \
                  "1.4778, 1.496, 1.5122, 1.5662, 1.6372, 1.7498" \
                  "1.4717, 1.4898, 1.506, 1.5601, 1.631, 1.7437" \
                  "1.4875, 1.5054, 1.5214, 1.5747, 1.6446, 1.7559" \
                  "1.5143, 1.5324, 1.5485, 1.6022, 1.6728, 1.7845");
        }
        rise_transition (grid_6x6) {
          index_1 ("0.05, 0.15, 0.4, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.02, 0.04");
          values ("0.15767, 0.17119, 0.18355, 0.22536, 0.28157, 0.37721" \
                  "0.15803, 0.17157, 0.184, 0.22574, 0.28184, 0.37747" \
                  "0.15806, 0.17158, 0.18398, 0.22576, 0.28182, 0.37749" \
                  "0.15768, 0.17117, 0.18357, 0.22538, 0.28146, 0.37718" \
                  "0.15387, 0.16725, 0.17934, 0.22052, 0.27631, 0.37207" \
                  "0.15651, 0.17005, 0.18228, 0.22365, 0.27941, 0.37451");
        }
        cell_fall (grid_6x6) {
          index_1 ("0.05, 0.15, 0.4, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.02, 0.04");
          values ("1.4322, 1.4502, 1.4664, 1.5211, 1.5941, 1.7099" \
                  "1.4058, 1.4238, 1.44, 1.4948, 1.5675, 1.6833" \
                  "1.3912, 1.4091, 1.4254, 1.4802, 1.553, 1.6688" \
                  "1.3869, 1.4049, 1.4212, 1.476, 1.549, 1.665" \
                  "1.4192, 1.437, 1.453, 1.5071, 1.5789, 1.6936" \
                  "1.4707, 1.4887, 1.5048, 1.5594, 1.6319, 1.7471");
        }
        fall_transition (grid_6x6) {
          index_1 ("0.05, 0.15, 0.4, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.02, 0.04");
          values ("0.18724, 0.20135, 0.21404, 0.25608, 0.31058, 0.39712" \
                  "0.18753, 0.20162, 0.2143, 0.25636, 0.31082, 0.39723" \
                  "0.18767, 0.20174, 0.21447, 0.25652, 0.31101, 0.39747" \
                  "0.18726, 0.20145, 0.21422, 0.25638, 0.31091, 0.39746" \
                  "0.18194, 0.19589, 0.2084, 0.25004, 0.30419, 0.39099" \
                  "0.18576, 0.19987, 0.21255, 0.25444, 0.30846, 0.3944");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_6x6) {
          index_1 ("0.05, 0.15, 0.4, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.02, 0.04");
          values ("0.2145, 0.21071, 0.20713, 0.19455, 0.17848, 0.15943" \
                  "0.21473, 0.21091, 0.20731, 0.19466, 0.17854, 0.15945" \
                  "0.21517, 0.21128, 0.20763, 0.19486, 0.17865, 0.1595" \
                  "0.21481, 0.2108, 0.20707, 0.19408, 0.17774, 0.15854" \
                  "0.21248, 0.20842, 0.20464, 0.19161, 0.17543, 0.15668" \
                  "0.21865, 0.21448, 0.2106, 0.19728, 0.18076, 0.16156");
        }
        fall_power (energy_6x6) {
          index_1 ("0.05, 0.15, 0.4, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.02, 0.04");
          values ("0.27139, 0.26871, 0.26607, 0.25635, 0.24319, 0.22506" \
                  "0.27212, 0.26933, 0.26663, 0.25678, 0.24342, 0.22517" \
                  "0.27365, 0.2707, 0.26789, 0.25779, 0.24427, 0.22586" \
                  "0.27524, 0.27204, 0.26905, 0.25856, 0.24476, 0.22618" \
                  "0.27475, 0.27141, 0.26831, 0.25765, 0.24386, 0.22553" \
                  "0.28451, 0.281, 0.27776, 0.26666, 0.25238, 0.23343");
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
