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
