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
      capacitance : 0.0051325;
      rise_capacitance : 0.0051329;
      fall_capacitance : 0.0051322;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0051062;
      rise_capacitance : 0.0051065;
      fall_capacitance : 0.0051059;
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
          values ("0.11814, 0.14347, 0.16895, 0.22007, 0.27123, 0.44153, 0.78163" \
                  "0.10081, 0.12518, 0.15, 0.20051, 0.2514, 0.42127, 0.76047" \
                  "0.084818, 0.11442, 0.14051, 0.1901, 0.24057, 0.40985, 0.74805" \
                  "0.075565, 0.10053, 0.12638, 0.17979, 0.23367, 0.40066, 0.73599" \
                  "0.079649, 0.10282, 0.1265, 0.17619, 0.22794, 0.39979, 0.73243" \
                  "0.095463, 0.12005, 0.14389, 0.19036, 0.23652, 0.3964, 0.7307" \
                  "0.067179, 0.10073, 0.13249, 0.1918, 0.24695, 0.41418, 0.72927");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.275, 0.4, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.19403, 0.23966, 0.28538, 0.37674, 0.46797, 0.77199, 1.3818" \
                  "0.21393, 0.25536, 0.29789, 0.38385, 0.47025, 0.7718, 1.3799" \
                  "0.23247, 0.26912, 0.30882, 0.39304, 0.47979, 0.77164, 1.3781" \
                  "0.29386, 0.31482, 0.34243, 0.41271, 0.49291, 0.78065, 1.3741" \
                  "0.33286, 0.34984, 0.37497, 0.43347, 0.50706, 0.78472, 1.3758" \
                  "0.38053, 0.4014, 0.42711, 0.48921, 0.56011, 0.81959, 1.3748" \
                  "0.6147, 0.62947, 0.64717, 0.68883, 0.73735, 0.94058, 1.4471");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.275, 0.4, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.12711, 0.16339, 0.19966, 0.27033, 0.33932, 0.56539, 1.0133" \
                  "0.10517, 0.12901, 0.16021, 0.23193, 0.30343, 0.53373, 0.98569" \
                  "0.11454, 0.13017, 0.14859, 0.2063, 0.27736, 0.51093, 0.96673" \
                  "0.12957, 0.15075, 0.17161, 0.21272, 0.25403, 0.47678, 0.9394" \
                  "0.13981, 0.16289, 0.18584, 0.23162, 0.27701, 0.45595, 0.92136" \
                  "0.17594, 0.2016, 0.22683, 0.27725, 0.32851, 0.50514, 0.87135" \
                  "0.24951, 0.27962, 0.30888, 0.3655, 0.42036, 0.59942, 0.97612");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.275, 0.4, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.31503, 0.40372, 0.49035, 0.65981, 0.82565, 1.3642, 2.4246" \
                  "0.23452, 0.33587, 0.43057, 0.61358, 0.79209, 1.3553, 2.4239" \
                  "0.16441, 0.27804, 0.3802, 0.57044, 0.75291, 1.3363, 2.4224" \
                  "0.15899, 0.19629, 0.28656, 0.49313, 0.68746, 1.2871, 2.4083" \
                  "0.19421, 0.23058, 0.26635, 0.43186, 0.63502, 1.2561, 2.3793" \
                  "0.3263, 0.36715, 0.41104, 0.50497, 0.60478, 1.1411, 2.3185" \
                  "0.66114, 0.6949, 0.73184, 0.81557, 0.91113, 1.2848, 2.2244");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.275, 0.4, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("-0.014828, -0.034271, -0.053715, -0.092603, -0.13149, -0.26112, -0.52038" \
                  "-0.014829, -0.034272, -0.053716, -0.092605, -0.13149, -0.26112, -0.52039" \
                  "-0.01483, -0.034272, -0.053716, -0.092604, -0.13149, -0.26112, -0.52038" \
                  "-0.01483, -0.034272, -0.053716, -0.092604, -0.13149, -0.26112, -0.52038" \
                  "-0.01483, -0.034273, -0.053716, -0.092604, -0.13149, -0.26112, -0.52039" \
                  "-0.014834, -0.034276, -0.05372, -0.092608, -0.1315, -0.26113, -0.52039" \
                  "-0.014858, -0.0343, -0.053743, -0.092629, -0.13152, -0.26114, -0.5204");
        }
        fall_power (energy_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.275, 0.4, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("-0.011136, -0.030579, -0.050023, -0.088911, -0.1278, -0.25743, -0.51669" \
                  "-0.011136, -0.03058, -0.050024, -0.088912, -0.1278, -0.25743, -0.5167" \
                  "-0.011136, -0.030579, -0.050023, -0.088911, -0.1278, -0.25743, -0.51669" \
                  "-0.011136, -0.030579, -0.050023, -0.088911, -0.1278, -0.25743, -0.51669" \
                  "-0.011138, -0.03058, -0.050024, -0.088911, -0.1278, -0.25743, -0.5167" \
                  "-0.011142, -0.030584, -0.050027, -0.088915, -0.1278, -0.25744, -0.5167" \
                  "-0.011166, -0.030607, -0.05005, -0.088936, -0.12782, -0.25745, -0.51671");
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
          values ("0.12078, 0.14606, 0.1715, 0.22255, 0.27364, 0.44373, 0.78355" \
                  "0.10326, 0.12757, 0.15239, 0.20286, 0.25369, 0.4234, 0.76233" \
                  "0.088015, 0.11725, 0.1427, 0.19229, 0.24274, 0.4119, 0.74985" \
                  "0.078145, 0.10309, 0.12895, 0.18213, 0.23555, 0.4025, 0.73768" \
                  "0.081927, 0.10509, 0.12885, 0.17855, 0.23018, 0.40148, 0.73404" \
                  "0.097395, 0.12195, 0.14577, 0.19226, 0.23844, 0.39836, 0.73223" \
                  "0.069185, 0.10266, 0.13436, 0.19357, 0.24867, 0.41583, 0.73098");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.275, 0.4, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.19791, 0.24349, 0.28913, 0.38033, 0.47139, 0.77507, 1.3847" \
                  "0.21652, 0.25807, 0.30064, 0.38665, 0.47316, 0.77481, 1.3828" \
                  "0.23404, 0.27107, 0.31097, 0.39547, 0.48226, 0.77449, 1.381" \
                  "0.29297, 0.31446, 0.3428, 0.41409, 0.4948, 0.78283, 1.3769" \
                  "0.33128, 0.34862, 0.37398, 0.434, 0.50837, 0.78665, 1.3782" \
                  "0.38006, 0.40169, 0.42776, 0.4902, 0.56121, 0.82052, 1.3765" \
                  "0.61485, 0.62985, 0.64773, 0.68962, 0.73839, 0.94203, 1.4484");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.275, 0.4, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.12861, 0.16443, 0.20039, 0.27067, 0.33942, 0.56502, 1.0124" \
                  "0.10635, 0.13035, 0.16164, 0.23283, 0.30393, 0.53357, 0.98492" \
                  "0.11546, 0.13101, 0.14974, 0.20767, 0.27829, 0.51101, 0.96606" \
                  "0.13063, 0.15171, 0.17251, 0.21365, 0.25514, 0.47735, 0.93897" \
                  "0.14091, 0.16387, 0.18679, 0.23248, 0.27788, 0.4569, 0.92114" \
                  "0.17713, 0.20267, 0.2278, 0.27806, 0.3292, 0.50566, 0.87195" \
                  "0.25054, 0.28058, 0.30978, 0.36629, 0.42105, 0.59985, 0.97625");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.1, 0.15, 0.275, 0.4, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.31223, 0.40066, 0.48704, 0.65611, 0.82172, 1.3602, 2.4211" \
                  "0.23379, 0.33403, 0.42817, 0.61048, 0.78855, 1.3513, 2.4204" \
                  "0.16707, 0.27805, 0.37894, 0.5679, 0.74973, 1.3325, 2.4188" \
                  "0.16034, 0.19864, 0.28859, 0.49227, 0.68524, 1.2837, 2.4049" \
                  "0.19533, 0.23183, 0.26774, 0.43287, 0.63391, 1.2531, 2.3762" \
                  "0.32653, 0.36744, 0.41139, 0.50544, 0.60539, 1.1399, 2.3162" \
                  "0.66086, 0.6946, 0.73151, 0.8152, 0.91075, 1.2846, 2.2243");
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
