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
  lu_table_template (grid_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5");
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
      capacitance : 0.0052698;
      rise_capacitance : 0.0052702;
      fall_capacitance : 0.0052695;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0050931;
      rise_capacitance : 0.0050934;
      fall_capacitance : 0.0050928;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.14739, 0.20567, 0.32305, 0.51913, 0.91108" \
                  "0.11751, 0.17411, 0.28919, 0.48437, 0.87543" \
                  "0.10501, 0.16005, 0.27411, 0.46542, 0.85232" \
                  "0.11916, 0.17642, 0.28491, 0.46704, 0.84782" \
                  "0.078992, 0.15526, 0.29065, 0.48889, 0.85495");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.24087, 0.34616, 0.55726, 0.90865, 1.6111" \
                  "0.2646, 0.35776, 0.56015, 0.9074, 1.6095" \
                  "0.36346, 0.41516, 0.58141, 0.91303, 1.6067" \
                  "0.4735, 0.51479, 0.65537, 0.94779, 1.6089" \
                  "0.78472, 0.81775, 0.91155, 1.1301, 1.7015");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.17901, 0.26493, 0.42719, 0.68771, 1.2028" \
                  "0.14063, 0.19515, 0.36285, 0.63529, 1.1581" \
                  "0.17669, 0.22861, 0.331, 0.57625, 1.1143" \
                  "0.23063, 0.28998, 0.40762, 0.61071, 1.0675" \
                  "0.32889, 0.39886, 0.52936, 0.73753, 1.1694");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.4541, 0.64935, 1.0299, 1.6493, 2.8758" \
                  "0.32011, 0.55665, 0.97108, 1.63, 2.8751" \
                  "0.23694, 0.38804, 0.87212, 1.5518, 2.8392" \
                  "0.41403, 0.51423, 0.74047, 1.4654, 2.7684" \
                  "0.82679, 0.91313, 1.1222, 1.5458, 2.7128");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.14739, 0.20567, 0.32305, 0.51913, 0.91108" \
                  "0.11751, 0.17411, 0.28919, 0.48437, 0.87543" \
                  "0.10501, 0.16005, 0.27411, 0.46542, 0.85232" \
                  "0.11916, 0.17642, 0.28491, 0.46704, 0.84782" \
                  "0.078992, 0.15526, 0.29065, 0.48889, 0.85495");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.24087, 0.34616, 0.55726, 0.90865, 1.6111" \
                  "0.2646, 0.35776, 0.56015, 0.9074, 1.6095" \
                  "0.36346, 0.41516, 0.58141, 0.91303, 1.6067" \
                  "0.4735, 0.51479, 0.65537, 0.94779, 1.6089" \
                  "0.78472, 0.81775, 0.91155, 1.1301, 1.7015");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.17901, 0.26493, 0.42719, 0.68771, 1.2028" \
                  "0.14063, 0.19515, 0.36285, 0.63529, 1.1581" \
                  "0.17669, 0.22861, 0.331, 0.57625, 1.1143" \
                  "0.23063, 0.28998, 0.40762, 0.61071, 1.0675" \
                  "0.32889, 0.39886, 0.52936, 0.73753, 1.1694");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.4541, 0.64935, 1.0299, 1.6493, 2.8758" \
                  "0.32011, 0.55665, 0.97108, 1.63, 2.8751" \
                  "0.23694, 0.38804, 0.87212, 1.5518, 2.8392" \
                  "0.41403, 0.51423, 0.74047, 1.4654, 2.7684" \
                  "0.82679, 0.91313, 1.1222, 1.5458, 2.7128");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.011014, -0.043675, -0.109, -0.21789, -0.43565" \
                  "-0.011014, -0.043676, -0.10901, -0.21789, -0.43566" \
                  "-0.011018, -0.043681, -0.10901, -0.2179, -0.43567" \
                  "-0.011013, -0.043677, -0.10901, -0.2179, -0.43567" \
                  "-0.011005, -0.043671, -0.10901, -0.2179, -0.43567");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.010755, -0.043415, -0.10874, -0.21763, -0.43539" \
                  "-0.010753, -0.043416, -0.10875, -0.21763, -0.4354" \
                  "-0.010759, -0.043421, -0.10875, -0.21763, -0.43541" \
                  "-0.010753, -0.043417, -0.10875, -0.21764, -0.43541" \
                  "-0.010744, -0.043411, -0.10875, -0.21764, -0.43541");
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
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.15645, 0.21486, 0.3323, 0.52833, 0.92007" \
                  "0.12709, 0.18198, 0.29748, 0.49302, 0.88412" \
                  "0.11303, 0.16795, 0.28137, 0.47208, 0.85993" \
                  "0.12454, 0.1822, 0.2913, 0.47404, 0.8533" \
                  "0.082905, 0.15949, 0.29538, 0.49424, 0.86124");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.2555, 0.36144, 0.57286, 0.924, 1.6261" \
                  "0.27115, 0.36724, 0.57229, 0.92206, 1.6245" \
                  "0.35711, 0.41343, 0.58779, 0.9233, 1.6197" \
                  "0.46578, 0.51324, 0.65738, 0.95244, 1.6183" \
                  "0.78357, 0.81745, 0.91307, 1.1339, 1.7054");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.17503, 0.2575, 0.41827, 0.6782, 1.1928" \
                  "0.14136, 0.19456, 0.35695, 0.62722, 1.1488" \
                  "0.17648, 0.22795, 0.33083, 0.57255, 1.107" \
                  "0.23035, 0.28901, 0.40572, 0.60875, 1.0648" \
                  "0.32849, 0.39802, 0.5279, 0.73517, 1.1662");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.41892, 0.61705, 0.99948, 1.6203, 2.8482" \
                  "0.28642, 0.52734, 0.94257, 1.6014, 2.8474" \
                  "0.23557, 0.37589, 0.84965, 1.5275, 2.8131" \
                  "0.40875, 0.50952, 0.73768, 1.4482, 2.7474" \
                  "0.82303, 0.90825, 1.1164, 1.5415, 2.7017");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.15645, 0.21486, 0.3323, 0.52833, 0.92007" \
                  "0.12709, 0.18198, 0.29748, 0.49302, 0.88412" \
                  "0.11303, 0.16795, 0.28137, 0.47208, 0.85993" \
                  "0.12454, 0.1822, 0.2913, 0.47404, 0.8533" \
                  "0.082905, 0.15949, 0.29538, 0.49424, 0.86124");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.2555, 0.36144, 0.57286, 0.924, 1.6261" \
                  "0.27115, 0.36724, 0.57229, 0.92206, 1.6245" \
                  "0.35711, 0.41343, 0.58779, 0.9233, 1.6197" \
                  "0.46578, 0.51324, 0.65738, 0.95244, 1.6183" \
                  "0.78357, 0.81745, 0.91307, 1.1339, 1.7054");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.17503, 0.2575, 0.41827, 0.6782, 1.1928" \
                  "0.14136, 0.19456, 0.35695, 0.62722, 1.1488" \
                  "0.17648, 0.22795, 0.33083, 0.57255, 1.107" \
                  "0.23035, 0.28901, 0.40572, 0.60875, 1.0648" \
                  "0.32849, 0.39802, 0.5279, 0.73517, 1.1662");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.41892, 0.61705, 0.99948, 1.6203, 2.8482" \
                  "0.28642, 0.52734, 0.94257, 1.6014, 2.8474" \
                  "0.23557, 0.37589, 0.84965, 1.5275, 2.8131" \
                  "0.40875, 0.50952, 0.73768, 1.4482, 2.7474" \
                  "0.82303, 0.90825, 1.1164, 1.5415, 2.7017");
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
      rise_capacitance : 0.0076789;
      fall_capacitance : 0.0076794;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0075828;
      rise_capacitance : 0.007582;
      fall_capacitance : 0.0075836;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0082792;
      rise_capacitance : 0.0085878;
      fall_capacitance : 0.0079706;
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.007198;
      rise_capacitance : 0.0071972;
      fall_capacitance : 0.0071989;
    }
    pin (Y) {
      direction : output;
      function : "A&B";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.23218, 0.2907, 0.40796, 0.60349, 0.99438" \
                  "0.18362, 0.23872, 0.35297, 0.54712, 0.93726" \
                  "0.074434, 0.13862, 0.25776, 0.44517, 0.83098" \
                  "0.030036, 0.10009, 0.21633, 0.39544, 0.76801" \
                  "0.11193, 0.16779, 0.27599, 0.44997, 0.79383");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.36306, 0.46839, 0.6787, 1.0286, 1.7299" \
                  "0.37658, 0.47379, 0.67389, 1.0238, 1.7273" \
                  "0.4567, 0.52884, 0.7087, 1.0341, 1.7196" \
                  "0.82799, 0.85816, 0.9532, 1.1561, 1.7368" \
                  "1.6717, 1.5637, 1.3996, 1.4098, 1.869");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.24257, 0.31488, 0.47192, 0.73667, 1.2559" \
                  "0.20091, 0.2465, 0.37105, 0.63859, 1.1767" \
                  "0.23725, 0.26861, 0.32846, 0.46276, 0.99698" \
                  "0.27762, 0.32362, 0.41177, 0.55668, 0.85723" \
                  "0.37062, 0.43102, 0.54495, 0.72626, 1.093");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.56796, 0.77694, 1.172, 1.8077, 3.0494" \
                  "0.3076, 0.56999, 1.0411, 1.7307, 3.0237" \
                  "0.18403, 0.22913, 0.56672, 1.4449, 2.853" \
                  "0.33953, 0.39789, 0.52702, 0.93784, 2.581" \
                  "0.71878, 0.78651, 0.94134, 1.2485, 2.1307");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.23218, 0.2907, 0.40796, 0.60349, 0.99438" \
                  "0.18362, 0.23872, 0.35297, 0.54712, 0.93726" \
                  "0.074434, 0.13862, 0.25776, 0.44517, 0.83098" \
                  "0.030036, 0.10009, 0.21633, 0.39544, 0.76801" \
                  "0.11193, 0.16779, 0.27599, 0.44997, 0.79383");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.36306, 0.46839, 0.6787, 1.0286, 1.7299" \
                  "0.37658, 0.47379, 0.67389, 1.0238, 1.7273" \
                  "0.4567, 0.52884, 0.7087, 1.0341, 1.7196" \
                  "0.82799, 0.85816, 0.9532, 1.1561, 1.7368" \
                  "1.6717, 1.5637, 1.3996, 1.4098, 1.869");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.24257, 0.31488, 0.47192, 0.73667, 1.2559" \
                  "0.20091, 0.2465, 0.37105, 0.63859, 1.1767" \
                  "0.23725, 0.26861, 0.32846, 0.46276, 0.99698" \
                  "0.27762, 0.32362, 0.41177, 0.55668, 0.85723" \
                  "0.37062, 0.43102, 0.54495, 0.72626, 1.093");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.56796, 0.77694, 1.172, 1.8077, 3.0494" \
                  "0.3076, 0.56999, 1.0411, 1.7307, 3.0237" \
                  "0.18403, 0.22913, 0.56672, 1.4449, 2.853" \
                  "0.33953, 0.39789, 0.52702, 0.93784, 2.581" \
                  "0.71878, 0.78651, 0.94134, 1.2485, 2.1307");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.010233, -0.042893, -0.10822, -0.2171, -0.43487" \
                  "-0.010242, -0.042902, -0.10823, -0.21711, -0.43488" \
                  "-0.010228, -0.042895, -0.10823, -0.21712, -0.43489" \
                  "-0.010193, -0.042871, -0.10822, -0.21712, -0.4349" \
                  "-0.010191, -0.042865, -0.10821, -0.21711, -0.4349");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.011529, -0.044198, -0.10953, -0.21842, -0.43619" \
                  "-0.011542, -0.044209, -0.10954, -0.21843, -0.4362" \
                  "-0.011542, -0.044209, -0.10954, -0.21843, -0.43621" \
                  "-0.011518, -0.04419, -0.10954, -0.21844, -0.43621" \
                  "-0.011512, -0.044183, -0.10953, -0.21843, -0.43621");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.24791, 0.31377, 0.43935, 0.64237, 1.0451" \
                  "0.20195, 0.26681, 0.39121, 0.59351, 0.99578" \
                  "0.16506, 0.23179, 0.35742, 0.55417, 0.95338" \
                  "0.20462, 0.26389, 0.37758, 0.56548, 0.95635" \
                  "0.26334, 0.33132, 0.45155, 0.63703, 1.0062");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.41916, 0.52383, 0.73399, 1.0835, 1.7765" \
                  "0.43147, 0.53196, 0.73515, 1.0834, 1.7762" \
                  "0.50306, 0.57489, 0.75518, 1.0916, 1.7734" \
                  "0.63399, 0.66844, 0.81367, 1.1122, 1.7751" \
                  "0.82667, 0.87312, 0.98942, 1.2356, 1.829");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.19272, 0.27901, 0.44648, 0.71315, 1.2352" \
                  "0.16171, 0.21829, 0.38503, 0.66351, 1.1943" \
                  "0.20897, 0.25438, 0.34409, 0.59033, 1.1399" \
                  "0.25647, 0.31342, 0.42829, 0.62332, 1.0662" \
                  "0.3168, 0.38364, 0.51162, 0.72159, 1.1562");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.59356, 0.79853, 1.1936, 1.8203, 3.0333" \
                  "0.46084, 0.69577, 1.122, 1.7895, 3.0311" \
                  "0.27361, 0.49967, 0.99509, 1.687, 2.9758" \
                  "0.45518, 0.55405, 0.77952, 1.5559, 2.8743" \
                  "0.80954, 0.90738, 1.1315, 1.5533, 2.7416");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : negative_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.24791, 0.31377, 0.43935, 0.64237, 1.0451" \
                  "0.20195, 0.26681, 0.39121, 0.59351, 0.99578" \
                  "0.16506, 0.23179, 0.35742, 0.55417, 0.95338" \
                  "0.20462, 0.26389, 0.37758, 0.56548, 0.95635" \
                  "0.26334, 0.33132, 0.45155, 0.63703, 1.0062");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.41916, 0.52383, 0.73399, 1.0835, 1.7765" \
                  "0.43147, 0.53196, 0.73515, 1.0834, 1.7762" \
                  "0.50306, 0.57489, 0.75518, 1.0916, 1.7734" \
                  "0.63399, 0.66844, 0.81367, 1.1122, 1.7751" \
                  "0.82667, 0.87312, 0.98942, 1.2356, 1.829");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.19272, 0.27901, 0.44648, 0.71315, 1.2352" \
                  "0.16171, 0.21829, 0.38503, 0.66351, 1.1943" \
                  "0.20897, 0.25438, 0.34409, 0.59033, 1.1399" \
                  "0.25647, 0.31342, 0.42829, 0.62332, 1.0662" \
                  "0.3168, 0.38364, 0.51162, 0.72159, 1.1562");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.59356, 0.79853, 1.1936, 1.8203, 3.0333" \
                  "0.46084, 0.69577, 1.122, 1.7895, 3.0311" \
                  "0.27361, 0.49967, 0.99509, 1.687, 2.9758" \
                  "0.45518, 0.55405, 0.77952, 1.5559, 2.8743" \
                  "0.80954, 0.90738, 1.1315, 1.5533, 2.7416");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.014178, -0.046866, -0.11221, -0.22111, -0.43887" \
                  "-0.014186, -0.046869, -0.11221, -0.22111, -0.43888" \
                  "-0.014201, -0.046876, -0.11221, -0.22111, -0.43889" \
                  "-0.014211, -0.046881, -0.11222, -0.22111, -0.43889" \
                  "-0.014221, -0.046889, -0.11222, -0.22111, -0.43889");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.0089095, -0.041536, -0.10682, -0.21566, -0.43336" \
                  "-0.0088975, -0.041528, -0.10682, -0.21565, -0.43336" \
                  "-0.0088883, -0.041521, -0.10681, -0.21565, -0.43337" \
                  "-0.008864, -0.041504, -0.1068, -0.21565, -0.43336" \
                  "-0.008825, -0.041474, -0.10678, -0.21564, -0.43336");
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
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.16765, 0.22617, 0.34349, 0.54007, 0.93286" \
                  "0.12392, 0.17746, 0.29068, 0.48542, 0.87755" \
                  "0.0091115, 0.079315, 0.2007, 0.39099, 0.77762" \
                  "-0.031738, 0.048878, 0.17308, 0.35223, 0.72244" \
                  "0.059684, 0.11992, 0.2323, 0.40935, 0.75329");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.26396, 0.37052, 0.58332, 0.93654, 1.64" \
                  "0.28384, 0.37999, 0.5825, 0.93152, 1.6375" \
                  "0.37403, 0.45328, 0.62053, 0.94484, 1.6311" \
                  "0.80801, 0.82259, 0.89776, 1.087, 1.6516" \
                  "1.7193, 1.5941, 1.3928, 1.3504, 1.7888");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.20179, 0.27996, 0.44403, 0.71287, 1.2349" \
                  "0.17571, 0.22013, 0.34327, 0.61338, 1.1546" \
                  "0.2146, 0.2488, 0.31216, 0.43816, 0.9661" \
                  "0.23802, 0.28769, 0.37995, 0.52836, 0.83333" \
                  "0.31524, 0.37995, 0.49984, 0.68622, 1.057");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.5026, 0.70804, 1.0931, 1.7173, 2.947" \
                  "0.19509, 0.46173, 0.95824, 1.644, 2.9246" \
                  "0.15965, 0.19652, 0.42182, 1.3449, 2.7553" \
                  "0.2995, 0.35684, 0.48432, 0.79803, 2.4769" \
                  "0.6796, 0.74264, 0.89051, 1.1919, 2.0093");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.16765, 0.22617, 0.34349, 0.54007, 0.93286" \
                  "0.12392, 0.17746, 0.29068, 0.48542, 0.87755" \
                  "0.0091115, 0.079315, 0.2007, 0.39099, 0.77762" \
                  "-0.031738, 0.048878, 0.17308, 0.35223, 0.72244" \
                  "0.059684, 0.11992, 0.2323, 0.40935, 0.75329");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.26396, 0.37052, 0.58332, 0.93654, 1.64" \
                  "0.28384, 0.37999, 0.5825, 0.93152, 1.6375" \
                  "0.37403, 0.45328, 0.62053, 0.94484, 1.6311" \
                  "0.80801, 0.82259, 0.89776, 1.087, 1.6516" \
                  "1.7193, 1.5941, 1.3928, 1.3504, 1.7888");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.20179, 0.27996, 0.44403, 0.71287, 1.2349" \
                  "0.17571, 0.22013, 0.34327, 0.61338, 1.1546" \
                  "0.2146, 0.2488, 0.31216, 0.43816, 0.9661" \
                  "0.23802, 0.28769, 0.37995, 0.52836, 0.83333" \
                  "0.31524, 0.37995, 0.49984, 0.68622, 1.057");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.5026, 0.70804, 1.0931, 1.7173, 2.947" \
                  "0.19509, 0.46173, 0.95824, 1.644, 2.9246" \
                  "0.15965, 0.19652, 0.42182, 1.3449, 2.7553" \
                  "0.2995, 0.35684, 0.48432, 0.79803, 2.4769" \
                  "0.6796, 0.74264, 0.89051, 1.1919, 2.0093");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.27739, 0.34101, 0.46429, 0.66496, 1.0606" \
                  "0.24715, 0.31117, 0.43467, 0.63518, 1.0303" \
                  "0.21283, 0.27859, 0.40377, 0.6052, 0.99948" \
                  "0.19248, 0.25913, 0.38377, 0.58348, 0.97533" \
                  "0.12151, 0.19992, 0.34092, 0.55063, 0.94199");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.30939, 0.41324, 0.61947, 0.96499, 1.6646" \
                  "0.32221, 0.42177, 0.62401, 0.96656, 1.6641" \
                  "0.35934, 0.44915, 0.64062, 0.97485, 1.6662" \
                  "0.46565, 0.53037, 0.69277, 1.0028, 1.6733" \
                  "0.74296, 0.78451, 0.90008, 1.1501, 1.7461");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.63348, 0.70586, 0.84959, 1.0925, 1.5894" \
                  "0.58162, 0.6543, 0.79854, 1.042, 1.5394" \
                  "0.51861, 0.59139, 0.73859, 0.98676, 1.489" \
                  "0.53059, 0.59022, 0.71897, 0.95978, 1.468" \
                  "0.59954, 0.66995, 0.80524, 1.0281, 1.4905");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.52895, 0.7007, 1.0551, 1.6631, 2.8973" \
                  "0.52857, 0.70029, 1.0546, 1.6628, 2.8972" \
                  "0.47883, 0.66263, 1.0322, 1.653, 2.8956" \
                  "0.36518, 0.5572, 0.9565, 1.6054, 2.8743" \
                  "0.48771, 0.62629, 0.92772, 1.5478, 2.8266");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.27739, 0.34101, 0.46429, 0.66496, 1.0606" \
                  "0.24715, 0.31117, 0.43467, 0.63518, 1.0303" \
                  "0.21283, 0.27859, 0.40377, 0.6052, 0.99948" \
                  "0.19248, 0.25913, 0.38377, 0.58348, 0.97533" \
                  "0.12151, 0.19992, 0.34092, 0.55063, 0.94199");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.30939, 0.41324, 0.61947, 0.96499, 1.6646" \
                  "0.32221, 0.42177, 0.62401, 0.96656, 1.6641" \
                  "0.35934, 0.44915, 0.64062, 0.97485, 1.6662" \
                  "0.46565, 0.53037, 0.69277, 1.0028, 1.6733" \
                  "0.74296, 0.78451, 0.90008, 1.1501, 1.7461");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.63348, 0.70586, 0.84959, 1.0925, 1.5894" \
                  "0.58162, 0.6543, 0.79854, 1.042, 1.5394" \
                  "0.51861, 0.59139, 0.73859, 0.98676, 1.489" \
                  "0.53059, 0.59022, 0.71897, 0.95978, 1.468" \
                  "0.59954, 0.66995, 0.80524, 1.0281, 1.4905");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.52895, 0.7007, 1.0551, 1.6631, 2.8973" \
                  "0.52857, 0.70029, 1.0546, 1.6628, 2.8972" \
                  "0.47883, 0.66263, 1.0322, 1.653, 2.8956" \
                  "0.36518, 0.5572, 0.9565, 1.6054, 2.8743" \
                  "0.48771, 0.62629, 0.92772, 1.5478, 2.8266");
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
      capacitance : 0.0012093;
      rise_capacitance : 0.0012093;
      fall_capacitance : 0.0012094;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.12329, 0.17559, 0.28702, 0.47304, 0.83903" \
                  "0.14301, 0.19119, 0.30036, 0.48701, 0.85365" \
                  "0.20934, 0.25198, 0.34351, 0.52594, 0.89478" \
                  "0.32232, 0.37027, 0.46547, 0.63097, 0.98281" \
                  "0.52832, 0.59158, 0.70368, 0.87389, 1.2199");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.25436, 0.35637, 0.55524, 0.8821, 1.5617" \
                  "0.24441, 0.34363, 0.54433, 0.87729, 1.5606" \
                  "0.24173, 0.33673, 0.53136, 0.85882, 1.5507" \
                  "0.30692, 0.37325, 0.53386, 0.85339, 1.5227" \
                  "0.52309, 0.56466, 0.68095, 0.93288, 1.5278");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.55047, 0.6187, 0.75403, 0.98113, 1.4481" \
                  "0.49525, 0.56368, 0.69926, 0.92644, 1.3931" \
                  "0.36398, 0.43362, 0.57311, 0.80294, 1.2701" \
                  "0.21972, 0.28414, 0.4143, 0.6338, 1.0964" \
                  "0.085854, 0.14911, 0.2712, 0.48153, 0.93186");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.46109, 0.61101, 0.92611, 1.492, 2.6854" \
                  "0.46402, 0.61332, 0.92714, 1.4915, 2.6843" \
                  "0.45657, 0.60753, 0.92271, 1.4896, 2.6833" \
                  "0.43546, 0.57217, 0.87933, 1.46, 2.6618" \
                  "0.61164, 0.72889, 1.0004, 1.5105, 2.6526");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.0091236, -0.041707, -0.107, -0.21586, -0.43358" \
                  "-0.0091234, -0.041712, -0.10701, -0.21587, -0.43359" \
                  "-0.009126, -0.041728, -0.10703, -0.21589, -0.43363" \
                  "-0.0091404, -0.04176, -0.10707, -0.21594, -0.43367" \
                  "-0.0091717, -0.041821, -0.10714, -0.21601, -0.43375");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.012382, -0.045094, -0.11046, -0.21938, -0.43719" \
                  "-0.012394, -0.045095, -0.11046, -0.21938, -0.43719" \
                  "-0.012412, -0.045102, -0.11046, -0.21937, -0.43719" \
                  "-0.012429, -0.04511, -0.11046, -0.21939, -0.4372" \
                  "-0.012448, -0.045126, -0.11048, -0.21939, -0.4372");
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
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.13986, 0.20764, 0.33811, 0.54201, 0.95364" \
                  "0.087547, 0.15974, 0.28539, 0.48753, 0.89876" \
                  "-0.054665, 0.01768, 0.15852, 0.37029, 0.77745" \
                  "-0.26756, -0.16352, 0.0071211, 0.20626, 0.61457" \
                  "-0.26462, -0.21086, -0.098634, 0.081292, 0.43832");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.21304, 0.324, 0.5406, 0.91148, 1.6188" \
                  "0.24716, 0.34456, 0.54784, 0.91084, 1.62" \
                  "0.27041, 0.38042, 0.57791, 0.93643, 1.6314" \
                  "0.52, 0.55545, 0.69977, 1.0201, 1.6524" \
                  "1.261, 1.237, 1.2248, 1.3004, 1.7194");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.049473, 0.061894, 0.092276, 0.17526, 0.61097" \
                  "0.086841, 0.10564, 0.13665, 0.20769, 0.60553" \
                  "0.15199, 0.18368, 0.23729, 0.3183, 0.61485" \
                  "0.27766, 0.32538, 0.40734, 0.53216, 0.7832" \
                  "0.5546, 0.61709, 0.72846, 0.8962, 1.2302");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.02607, 0.048574, 0.15917, 1.1433, 2.7552" \
                  "0.048494, 0.064629, 0.13908, 1.0323, 2.7025" \
                  "0.099776, 0.12575, 0.187, 0.8088, 2.583" \
                  "0.21536, 0.25181, 0.33745, 0.55808, 2.3653" \
                  "0.49447, 0.53717, 0.64377, 0.88251, 1.8771");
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
      capacitance : 0.0053304;
      rise_capacitance : 0.0055657;
      fall_capacitance : 0.0050951;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.00548;
      rise_capacitance : 0.0057375;
      fall_capacitance : 0.0052225;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("1.5198, 1.5541, 1.6081, 1.6792, 1.7918" \
                  "1.4928, 1.5272, 1.5811, 1.6521, 1.7648" \
                  "1.4778, 1.5121, 1.5662, 1.6372, 1.7498" \
                  "1.4716, 1.5059, 1.5598, 1.6308, 1.7435" \
                  "1.5144, 1.5485, 1.6022, 1.6728, 1.7846");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.15836, 0.18429, 0.22662, 0.28282, 0.37843" \
                  "0.15832, 0.18457, 0.2264, 0.28305, 0.37837" \
                  "0.15816, 0.18434, 0.22666, 0.28271, 0.37836" \
                  "0.15792, 0.18414, 0.22599, 0.28243, 0.37805" \
                  "0.15689, 0.18251, 0.22457, 0.28025, 0.37526");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("1.4319, 1.466, 1.5208, 1.5936, 1.7094" \
                  "1.4056, 1.4397, 1.4944, 1.5673, 1.6832" \
                  "1.3911, 1.4252, 1.48, 1.5529, 1.6688" \
                  "1.3867, 1.4209, 1.4757, 1.5488, 1.6649" \
                  "1.4707, 1.5047, 1.5594, 1.6318, 1.7471");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.18799, 0.21472, 0.25685, 0.31115, 0.39772" \
                  "0.18801, 0.21486, 0.25679, 0.3111, 0.39778" \
                  "0.18812, 0.21498, 0.25697, 0.31132, 0.39803" \
                  "0.18783, 0.2147, 0.25689, 0.31134, 0.39807" \
                  "0.18602, 0.21296, 0.25499, 0.30912, 0.3949");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("1.5198, 1.5541, 1.6081, 1.6792, 1.7918" \
                  "1.4928, 1.5272, 1.5811, 1.6521, 1.7648" \
                  "1.4778, 1.5121, 1.5662, 1.6372, 1.7498" \
                  "1.4716, 1.5059, 1.5598, 1.6308, 1.7435" \
                  "1.5144, 1.5485, 1.6022, 1.6728, 1.7846");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.15836, 0.18429, 0.22662, 0.28282, 0.37843" \
                  "0.15832, 0.18457, 0.2264, 0.28305, 0.37837" \
                  "0.15816, 0.18434, 0.22666, 0.28271, 0.37836" \
                  "0.15792, 0.18414, 0.22599, 0.28243, 0.37805" \
                  "0.15689, 0.18251, 0.22457, 0.28025, 0.37526");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("1.4319, 1.466, 1.5208, 1.5936, 1.7094" \
                  "1.4056, 1.4397, 1.4944, 1.5673, 1.6832" \
                  "1.3911, 1.4252, 1.48, 1.5529, 1.6688" \
                  "1.3867, 1.4209, 1.4757, 1.5488, 1.6649" \
                  "1.4707, 1.5047, 1.5594, 1.6318, 1.7471");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.18799, 0.21472, 0.25685, 0.31115, 0.39772" \
                  "0.18801, 0.21486, 0.25679, 0.3111, 0.39778" \
                  "0.18812, 0.21498, 0.25697, 0.31132, 0.39803" \
                  "0.18783, 0.2147, 0.25689, 0.31134, 0.39807" \
                  "0.18602, 0.21296, 0.25499, 0.30912, 0.3949");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.21451, 0.20713, 0.19458, 0.1786, 0.15949" \
                  "0.21475, 0.20732, 0.19468, 0.17868, 0.15952" \
                  "0.21519, 0.20764, 0.19488, 0.1788, 0.15956" \
                  "0.21484, 0.2071, 0.19411, 0.17789, 0.15862" \
                  "0.21866, 0.2106, 0.19729, 0.1809, 0.16166");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.27136, 0.26606, 0.25635, 0.24309, 0.22492" \
                  "0.27213, 0.26666, 0.2568, 0.24345, 0.22521" \
                  "0.27367, 0.26791, 0.25782, 0.2443, 0.22591" \
                  "0.27527, 0.26908, 0.2586, 0.2448, 0.22623" \
                  "0.28452, 0.27778, 0.26668, 0.25239, 0.23346");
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
