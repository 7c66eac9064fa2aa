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
      capacitance : 0.0051411;
      rise_capacitance : 0.0051422;
      fall_capacitance : 0.00514;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0049841;
      rise_capacitance : 0.0049852;
      fall_capacitance : 0.0049829;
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
          values ("0.12533, 0.17565, 0.27763, 0.44806, 0.78876" \
                  "0.08754, 0.14112, 0.24006, 0.40938, 0.74901" \
                  "0.081785, 0.12768, 0.22561, 0.39316, 0.72801" \
                  "0.10157, 0.14825, 0.23856, 0.3949, 0.72515" \
                  "0.07393, 0.13805, 0.25077, 0.41624, 0.72927");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.20581, 0.29696, 0.48067, 0.78615, 1.3967" \
                  "0.23737, 0.31377, 0.48653, 0.78441, 1.3949" \
                  "0.34953, 0.38229, 0.50878, 0.79212, 1.3929" \
                  "0.39737, 0.43776, 0.56317, 0.82158, 1.3935" \
                  "0.62457, 0.65721, 0.74759, 0.95058, 1.4608");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.14387, 0.22069, 0.36309, 0.58978, 1.037" \
                  "0.12028, 0.15344, 0.28862, 0.52978, 0.98638" \
                  "0.14646, 0.19217, 0.2822, 0.46682, 0.94052" \
                  "0.19017, 0.24117, 0.34383, 0.52175, 0.89151" \
                  "0.26956, 0.32897, 0.44021, 0.6201, 0.9992");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.37768, 0.54924, 0.88121, 1.4176, 2.4765" \
                  "0.19596, 0.4386, 0.80954, 1.3888, 2.4754" \
                  "0.1999, 0.27534, 0.6985, 1.3075, 2.4271" \
                  "0.34358, 0.43287, 0.63246, 1.2012, 2.3584" \
                  "0.66786, 0.74543, 0.9345, 1.3135, 2.2581");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.12533, 0.17565, 0.27763, 0.44806, 0.78876" \
                  "0.08754, 0.14112, 0.24006, 0.40938, 0.74901" \
                  "0.081785, 0.12768, 0.22561, 0.39316, 0.72801" \
                  "0.10157, 0.14825, 0.23856, 0.3949, 0.72515" \
                  "0.07393, 0.13805, 0.25077, 0.41624, 0.72927");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.20581, 0.29696, 0.48067, 0.78615, 1.3967" \
                  "0.23737, 0.31377, 0.48653, 0.78441, 1.3949" \
                  "0.34953, 0.38229, 0.50878, 0.79212, 1.3929" \
                  "0.39737, 0.43776, 0.56317, 0.82158, 1.3935" \
                  "0.62457, 0.65721, 0.74759, 0.95058, 1.4608");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.14387, 0.22069, 0.36309, 0.58978, 1.037" \
                  "0.12028, 0.15344, 0.28862, 0.52978, 0.98638" \
                  "0.14646, 0.19217, 0.2822, 0.46682, 0.94052" \
                  "0.19017, 0.24117, 0.34383, 0.52175, 0.89151" \
                  "0.26956, 0.32897, 0.44021, 0.6201, 0.9992");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.37768, 0.54924, 0.88121, 1.4176, 2.4765" \
                  "0.19596, 0.4386, 0.80954, 1.3888, 2.4754" \
                  "0.1999, 0.27534, 0.6985, 1.3075, 2.4271" \
                  "0.34358, 0.43287, 0.63246, 1.2012, 2.3584" \
                  "0.66786, 0.74543, 0.9345, 1.3135, 2.2581");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.013114, -0.051999, -0.12977, -0.2594, -0.51866" \
                  "-0.01311, -0.051997, -0.12977, -0.2594, -0.51866" \
                  "-0.013113, -0.052, -0.12978, -0.25941, -0.51867" \
                  "-0.013117, -0.052003, -0.12978, -0.25941, -0.51867" \
                  "-0.013143, -0.052027, -0.1298, -0.25943, -0.51868");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.012856, -0.051742, -0.12952, -0.25915, -0.5184" \
                  "-0.012852, -0.05174, -0.12952, -0.25915, -0.51841" \
                  "-0.012855, -0.051742, -0.12952, -0.25915, -0.51841" \
                  "-0.012858, -0.051744, -0.12952, -0.25916, -0.51841" \
                  "-0.012883, -0.051768, -0.12954, -0.25917, -0.51842");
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
          values ("0.13322, 0.18367, 0.28575, 0.45613, 0.79663" \
                  "0.097583, 0.14771, 0.24693, 0.41676, 0.75647" \
                  "0.088765, 0.13483, 0.23237, 0.39839, 0.73433" \
                  "0.10615, 0.15328, 0.24442, 0.40141, 0.73051" \
                  "0.077313, 0.1417, 0.25489, 0.42104, 0.73521");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.21791, 0.31027, 0.49409, 0.79941, 1.4097" \
                  "0.24028, 0.31983, 0.49538, 0.79633, 1.4077" \
                  "0.34027, 0.37402, 0.5119, 0.79957, 1.403" \
                  "0.38918, 0.43557, 0.56454, 0.82338, 1.4002" \
                  "0.62424, 0.65775, 0.74943, 0.95414, 1.4642");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.14172, 0.2148, 0.35565, 0.58175, 1.0285" \
                  "0.12076, 0.15388, 0.28501, 0.52354, 0.97869" \
                  "0.14634, 0.19155, 0.28189, 0.46557, 0.93511" \
                  "0.18989, 0.24019, 0.34199, 0.51983, 0.89102" \
                  "0.26912, 0.32816, 0.43883, 0.61785, 0.99615");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.34766, 0.52167, 0.85492, 1.3924, 2.4526" \
                  "0.17685, 0.41482, 0.78591, 1.3644, 2.4514" \
                  "0.19871, 0.27542, 0.68202, 1.2879, 2.4056" \
                  "0.33849, 0.42843, 0.63078, 1.1898, 2.3421" \
                  "0.6641, 0.74055, 0.9288, 1.3094, 2.2532");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.13322, 0.18367, 0.28575, 0.45613, 0.79663" \
                  "0.097583, 0.14771, 0.24693, 0.41676, 0.75647" \
                  "0.088765, 0.13483, 0.23237, 0.39839, 0.73433" \
                  "0.10615, 0.15328, 0.24442, 0.40141, 0.73051" \
                  "0.077313, 0.1417, 0.25489, 0.42104, 0.73521");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.21791, 0.31027, 0.49409, 0.79941, 1.4097" \
                  "0.24028, 0.31983, 0.49538, 0.79633, 1.4077" \
                  "0.34027, 0.37402, 0.5119, 0.79957, 1.403" \
                  "0.38918, 0.43557, 0.56454, 0.82338, 1.4002" \
                  "0.62424, 0.65775, 0.74943, 0.95414, 1.4642");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.14172, 0.2148, 0.35565, 0.58175, 1.0285" \
                  "0.12076, 0.15388, 0.28501, 0.52354, 0.97869" \
                  "0.14634, 0.19155, 0.28189, 0.46557, 0.93511" \
                  "0.18989, 0.24019, 0.34199, 0.51983, 0.89102" \
                  "0.26912, 0.32816, 0.43883, 0.61785, 0.99615");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.34766, 0.52167, 0.85492, 1.3924, 2.4526" \
                  "0.17685, 0.41482, 0.78591, 1.3644, 2.4514" \
                  "0.19871, 0.27542, 0.68202, 1.2879, 2.4056" \
                  "0.33849, 0.42843, 0.63078, 1.1898, 2.3421" \
                  "0.6641, 0.74055, 0.9288, 1.3094, 2.2532");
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
      capacitance : 0.0075644;
      rise_capacitance : 0.007565;
      fall_capacitance : 0.0075638;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0074308;
      rise_capacitance : 0.0074314;
      fall_capacitance : 0.0074302;
    }
    pin (B) {
      direction : input;
      capacitance : 0.008073;
      rise_capacitance : 0.0084198;
      fall_capacitance : 0.0077261;
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.007111;
      rise_capacitance : 0.0071121;
      fall_capacitance : 0.00711;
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
          values ("0.201, 0.25177, 0.3537, 0.52364, 0.86341" \
                  "0.15063, 0.1967, 0.29453, 0.46275, 0.80151" \
                  "0.013579, 0.074421, 0.18195, 0.34931, 0.68054" \
                  "-0.02919, 0.042103, 0.14604, 0.29791, 0.61706" \
                  "0.097997, 0.14222, 0.22736, 0.36694, 0.65337");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.31036, 0.40229, 0.58506, 0.88932, 1.499" \
                  "0.33246, 0.41478, 0.58507, 0.88296, 1.4958" \
                  "0.41001, 0.47912, 0.62564, 0.90347, 1.4903" \
                  "0.81652, 0.83757, 0.91295, 1.0808, 1.5193" \
                  "1.7212, 1.6252, 1.4601, 1.3091, 1.6329");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.19954, 0.26154, 0.39896, 0.63083, 1.0823" \
                  "0.16743, 0.1986, 0.29089, 0.51994, 0.99399" \
                  "0.20292, 0.22964, 0.28018, 0.3655, 0.7767" \
                  "0.22886, 0.26789, 0.34308, 0.4671, 0.72263" \
                  "0.30489, 0.35602, 0.45285, 0.60834, 0.92605");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.46917, 0.65431, 0.99958, 1.552, 2.6266" \
                  "0.18405, 0.39862, 0.8426, 1.4591, 2.5949" \
                  "0.14937, 0.18141, 0.30076, 1.0998, 2.3765" \
                  "0.27745, 0.32745, 0.43785, 0.64593, 2.0629" \
                  "0.58109, 0.64068, 0.7773, 1.046, 1.6726");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.201, 0.25177, 0.3537, 0.52364, 0.86341" \
                  "0.15063, 0.1967, 0.29453, 0.46275, 0.80151" \
                  "0.013579, 0.074421, 0.18195, 0.34931, 0.68054" \
                  "-0.02919, 0.042103, 0.14604, 0.29791, 0.61706" \
                  "0.097997, 0.14222, 0.22736, 0.36694, 0.65337");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.31036, 0.40229, 0.58506, 0.88932, 1.499" \
                  "0.33246, 0.41478, 0.58507, 0.88296, 1.4958" \
                  "0.41001, 0.47912, 0.62564, 0.90347, 1.4903" \
                  "0.81652, 0.83757, 0.91295, 1.0808, 1.5193" \
                  "1.7212, 1.6252, 1.4601, 1.3091, 1.6329");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.19954, 0.26154, 0.39896, 0.63083, 1.0823" \
                  "0.16743, 0.1986, 0.29089, 0.51994, 0.99399" \
                  "0.20292, 0.22964, 0.28018, 0.3655, 0.7767" \
                  "0.22886, 0.26789, 0.34308, 0.4671, 0.72263" \
                  "0.30489, 0.35602, 0.45285, 0.60834, 0.92605");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.46917, 0.65431, 0.99958, 1.552, 2.6266" \
                  "0.18405, 0.39862, 0.8426, 1.4591, 2.5949" \
                  "0.14937, 0.18141, 0.30076, 1.0998, 2.3765" \
                  "0.27745, 0.32745, 0.43785, 0.64593, 2.0629" \
                  "0.58109, 0.64068, 0.7773, 1.046, 1.6726");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.012341, -0.051228, -0.129, -0.25863, -0.51789" \
                  "-0.012341, -0.051227, -0.129, -0.25863, -0.51789" \
                  "-0.012302, -0.051204, -0.12899, -0.25863, -0.51789" \
                  "-0.012277, -0.05118, -0.12898, -0.25863, -0.51789" \
                  "-0.012315, -0.051209, -0.129, -0.25863, -0.5179");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.013636, -0.052527, -0.1303, -0.25993, -0.51919" \
                  "-0.013639, -0.052528, -0.13031, -0.25994, -0.5192" \
                  "-0.013616, -0.052509, -0.13029, -0.25993, -0.5192" \
                  "-0.013596, -0.052493, -0.13028, -0.25993, -0.5192" \
                  "-0.013626, -0.052517, -0.1303, -0.25994, -0.5192");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.21328, 0.27155, 0.38246, 0.55947, 0.91006" \
                  "0.16285, 0.21983, 0.32912, 0.50513, 0.8552" \
                  "0.12294, 0.18011, 0.2944, 0.46526, 0.81142" \
                  "0.16667, 0.21568, 0.31459, 0.47618, 0.81502" \
                  "0.22042, 0.28005, 0.38254, 0.53817, 0.85515");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.366, 0.45684, 0.63985, 0.94409, 1.5443" \
                  "0.38295, 0.46946, 0.64578, 0.94413, 1.5442" \
                  "0.47637, 0.52843, 0.66864, 0.95546, 1.5439" \
                  "0.60155, 0.60048, 0.71349, 0.97236, 1.5451" \
                  "0.67747, 0.72245, 0.83347, 1.059, 1.5804");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.16128, 0.23672, 0.38291, 0.6149, 1.0686" \
                  "0.13647, 0.1723, 0.30737, 0.55376, 1.0182" \
                  "0.17534, 0.21524, 0.29486, 0.46934, 0.95517" \
                  "0.21297, 0.26253, 0.36305, 0.53369, 0.88225" \
                  "0.26017, 0.31729, 0.42732, 0.61028, 0.99137");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.49718, 0.6773, 1.0225, 1.5661, 2.6149" \
                  "0.32967, 0.55385, 0.93586, 1.5239, 2.6119" \
                  "0.23104, 0.31932, 0.78768, 1.4133, 2.5392" \
                  "0.38149, 0.46908, 0.65436, 1.2558, 2.4379" \
                  "0.65808, 0.74669, 0.94852, 1.3244, 2.2537");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : negative_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.21328, 0.27155, 0.38246, 0.55947, 0.91006" \
                  "0.16285, 0.21983, 0.32912, 0.50513, 0.8552" \
                  "0.12294, 0.18011, 0.2944, 0.46526, 0.81142" \
                  "0.16667, 0.21568, 0.31459, 0.47618, 0.81502" \
                  "0.22042, 0.28005, 0.38254, 0.53817, 0.85515");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.366, 0.45684, 0.63985, 0.94409, 1.5443" \
                  "0.38295, 0.46946, 0.64578, 0.94413, 1.5442" \
                  "0.47637, 0.52843, 0.66864, 0.95546, 1.5439" \
                  "0.60155, 0.60048, 0.71349, 0.97236, 1.5451" \
                  "0.67747, 0.72245, 0.83347, 1.059, 1.5804");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.16128, 0.23672, 0.38291, 0.6149, 1.0686" \
                  "0.13647, 0.1723, 0.30737, 0.55376, 1.0182" \
                  "0.17534, 0.21524, 0.29486, 0.46934, 0.95517" \
                  "0.21297, 0.26253, 0.36305, 0.53369, 0.88225" \
                  "0.26017, 0.31729, 0.42732, 0.61028, 0.99137");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.49718, 0.6773, 1.0225, 1.5661, 2.6149" \
                  "0.32967, 0.55385, 0.93586, 1.5239, 2.6119" \
                  "0.23104, 0.31932, 0.78768, 1.4133, 2.5392" \
                  "0.38149, 0.46908, 0.65436, 1.2558, 2.4379" \
                  "0.65808, 0.74669, 0.94852, 1.3244, 2.2537");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.016508, -0.055405, -0.13319, -0.26282, -0.52207" \
                  "-0.016514, -0.055408, -0.13319, -0.26282, -0.52208" \
                  "-0.016523, -0.055413, -0.13319, -0.26282, -0.52208" \
                  "-0.016528, -0.055416, -0.13319, -0.26283, -0.52209" \
                  "-0.016545, -0.055432, -0.13321, -0.26284, -0.52209");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.011011, -0.049873, -0.12761, -0.2572, -0.5164" \
                  "-0.010997, -0.049862, -0.12761, -0.2572, -0.51641" \
                  "-0.010988, -0.049855, -0.1276, -0.2572, -0.51641" \
                  "-0.010973, -0.049843, -0.12759, -0.2572, -0.51641" \
                  "-0.010966, -0.049838, -0.12759, -0.25719, -0.51641");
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
          values ("0.14384, 0.19456, 0.29652, 0.4675, 0.80918" \
                  "0.092393, 0.14342, 0.23933, 0.40793, 0.74873" \
                  "-0.046791, 0.019231, 0.13132, 0.30117, 0.63403" \
                  "-0.091583, -0.0025386, 0.11104, 0.26321, 0.57978" \
                  "0.055093, 0.10392, 0.19303, 0.33456, 0.62001");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.22425, 0.31733, 0.50263, 0.8101, 1.4217" \
                  "0.25286, 0.33402, 0.50655, 0.804, 1.4189" \
                  "0.33704, 0.40671, 0.5504, 0.82755, 1.4146" \
                  "0.8048, 0.81212, 0.86937, 1.0267, 1.4489" \
                  "1.7633, 1.6535, 1.4644, 1.2673, 1.5641");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.16935, 0.23646, 0.37999, 0.61491, 1.0686" \
                  "0.15201, 0.18254, 0.27343, 0.50376, 0.98011" \
                  "0.18556, 0.21437, 0.26755, 0.35364, 0.75363" \
                  "0.19505, 0.23727, 0.31587, 0.44271, 0.70173" \
                  "0.25701, 0.31206, 0.41408, 0.57373, 0.89469");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.41517, 0.59746, 0.93346, 1.4755, 2.5388" \
                  "0.11655, 0.29441, 0.77451, 1.389, 2.5122" \
                  "0.12838, 0.16016, 0.24438, 1.0086, 2.2961" \
                  "0.24185, 0.29119, 0.40044, 0.60826, 1.9703" \
                  "0.54611, 0.60109, 0.73127, 0.99554, 1.6228");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.14384, 0.19456, 0.29652, 0.4675, 0.80918" \
                  "0.092393, 0.14342, 0.23933, 0.40793, 0.74873" \
                  "-0.046791, 0.019231, 0.13132, 0.30117, 0.63403" \
                  "-0.091583, -0.0025386, 0.11104, 0.26321, 0.57978" \
                  "0.055093, 0.10392, 0.19303, 0.33456, 0.62001");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.22425, 0.31733, 0.50263, 0.8101, 1.4217" \
                  "0.25286, 0.33402, 0.50655, 0.804, 1.4189" \
                  "0.33704, 0.40671, 0.5504, 0.82755, 1.4146" \
                  "0.8048, 0.81212, 0.86937, 1.0267, 1.4489" \
                  "1.7633, 1.6535, 1.4644, 1.2673, 1.5641");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.16935, 0.23646, 0.37999, 0.61491, 1.0686" \
                  "0.15201, 0.18254, 0.27343, 0.50376, 0.98011" \
                  "0.18556, 0.21437, 0.26755, 0.35364, 0.75363" \
                  "0.19505, 0.23727, 0.31587, 0.44271, 0.70173" \
                  "0.25701, 0.31206, 0.41408, 0.57373, 0.89469");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.41517, 0.59746, 0.93346, 1.4755, 2.5388" \
                  "0.11655, 0.29441, 0.77451, 1.389, 2.5122" \
                  "0.12838, 0.16016, 0.24438, 1.0086, 2.2961" \
                  "0.24185, 0.29119, 0.40044, 0.60826, 1.9703" \
                  "0.54611, 0.60109, 0.73127, 0.99554, 1.6228");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.23277, 0.28747, 0.39398, 0.56739, 0.91016" \
                  "0.19492, 0.25054, 0.35744, 0.5308, 0.87288" \
                  "0.15806, 0.21519, 0.32332, 0.49789, 0.83917" \
                  "0.15195, 0.2062, 0.31076, 0.48163, 0.81958" \
                  "0.10372, 0.16815, 0.28404, 0.45925, 0.79373");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.25952, 0.3491, 0.52794, 0.82806, 1.4367" \
                  "0.27596, 0.3609, 0.53439, 0.83044, 1.4362" \
                  "0.32144, 0.39333, 0.55365, 0.83964, 1.4381" \
                  "0.41848, 0.46521, 0.5994, 0.86354, 1.4427" \
                  "0.60089, 0.64424, 0.75217, 0.97556, 1.4995");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.56513, 0.627, 0.75057, 0.96057, 1.3909" \
                  "0.50805, 0.56998, 0.69403, 0.90449, 1.3353" \
                  "0.44355, 0.50377, 0.63026, 0.84606, 1.2823" \
                  "0.46732, 0.51616, 0.62052, 0.81705, 1.2567" \
                  "0.52504, 0.58297, 0.6976, 0.88968, 1.2854");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.43381, 0.5837, 0.89211, 1.4203, 2.4902" \
                  "0.4347, 0.58411, 0.89218, 1.4203, 2.4902" \
                  "0.37455, 0.53827, 0.86435, 1.4082, 2.4885" \
                  "0.27076, 0.41333, 0.76881, 1.3462, 2.455" \
                  "0.36899, 0.49286, 0.75144, 1.2301, 2.3825");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.23277, 0.28747, 0.39398, 0.56739, 0.91016" \
                  "0.19492, 0.25054, 0.35744, 0.5308, 0.87288" \
                  "0.15806, 0.21519, 0.32332, 0.49789, 0.83917" \
                  "0.15195, 0.2062, 0.31076, 0.48163, 0.81958" \
                  "0.10372, 0.16815, 0.28404, 0.45925, 0.79373");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.25952, 0.3491, 0.52794, 0.82806, 1.4367" \
                  "0.27596, 0.3609, 0.53439, 0.83044, 1.4362" \
                  "0.32144, 0.39333, 0.55365, 0.83964, 1.4381" \
                  "0.41848, 0.46521, 0.5994, 0.86354, 1.4427" \
                  "0.60089, 0.64424, 0.75217, 0.97556, 1.4995");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.56513, 0.627, 0.75057, 0.96057, 1.3909" \
                  "0.50805, 0.56998, 0.69403, 0.90449, 1.3353" \
                  "0.44355, 0.50377, 0.63026, 0.84606, 1.2823" \
                  "0.46732, 0.51616, 0.62052, 0.81705, 1.2567" \
                  "0.52504, 0.58297, 0.6976, 0.88968, 1.2854");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.43381, 0.5837, 0.89211, 1.4203, 2.4902" \
                  "0.4347, 0.58411, 0.89218, 1.4203, 2.4902" \
                  "0.37455, 0.53827, 0.86435, 1.4082, 2.4885" \
                  "0.27076, 0.41333, 0.76881, 1.3462, 2.455" \
                  "0.36899, 0.49286, 0.75144, 1.2301, 2.3825");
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
      rise_capacitance : 0.0012757;
      fall_capacitance : 0.001276;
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
          values ("0.094738, 0.14219, 0.241, 0.40193, 0.71674" \
                  "0.10806, 0.14733, 0.24549, 0.40833, 0.72398" \
                  "0.1578, 0.19434, 0.27349, 0.43139, 0.75092" \
                  "0.2338, 0.2741, 0.35642, 0.5003, 0.80576" \
                  "0.36178, 0.41377, 0.50659, 0.65255, 0.9557");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.21696, 0.30831, 0.48247, 0.76595, 1.354" \
                  "0.20686, 0.29411, 0.46713, 0.75784, 1.354" \
                  "0.20258, 0.28428, 0.45648, 0.73858, 1.3389" \
                  "0.24947, 0.31056, 0.45742, 0.73442, 1.3142" \
                  "0.40196, 0.44306, 0.55528, 0.78589, 1.3184");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.45454, 0.51553, 0.63439, 0.83331, 1.2432" \
                  "0.41161, 0.4729, 0.59253, 0.79201, 1.202" \
                  "0.31528, 0.37215, 0.49552, 0.69856, 1.1094" \
                  "0.20989, 0.26627, 0.37996, 0.57173, 0.97218" \
                  "0.13521, 0.1889, 0.29511, 0.48201, 0.87964");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.38584, 0.51948, 0.79911, 1.2992, 2.3457" \
                  "0.38943, 0.52235, 0.8004, 1.2988, 2.3448" \
                  "0.37513, 0.51159, 0.79224, 1.2937, 2.3441" \
                  "0.35977, 0.48173, 0.73976, 1.2611, 2.3174" \
                  "0.48406, 0.59339, 0.84109, 1.298, 2.2948");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.01078, -0.04963, -0.1274, -0.25701, -0.51624" \
                  "-0.010781, -0.049635, -0.1274, -0.25702, -0.51626" \
                  "-0.010787, -0.049649, -0.12742, -0.25704, -0.51629" \
                  "-0.010799, -0.049673, -0.12745, -0.25708, -0.51632" \
                  "-0.010836, -0.049723, -0.1275, -0.25712, -0.51636");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.01498, -0.053895, -0.13169, -0.26134, -0.52062" \
                  "-0.014987, -0.053894, -0.13169, -0.26134, -0.52062" \
                  "-0.014999, -0.053901, -0.13169, -0.26134, -0.52063" \
                  "-0.015015, -0.053911, -0.1317, -0.26135, -0.52063" \
                  "-0.015047, -0.053939, -0.13172, -0.26136, -0.52064");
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
          values ("0.1368, 0.19881, 0.31272, 0.49232, 0.85347" \
                  "0.098795, 0.16246, 0.27232, 0.45084, 0.8122" \
                  "-0.014981, 0.051209, 0.17575, 0.3634, 0.72083" \
                  "-0.16983, -0.084398, 0.053117, 0.22729, 0.58966" \
                  "-0.14681, -0.10025, -0.0024304, 0.15208, 0.47027");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.18024, 0.27468, 0.46779, 0.79205, 1.4081" \
                  "0.20984, 0.29171, 0.47164, 0.79174, 1.4093" \
                  "0.22923, 0.32577, 0.50353, 0.81597, 1.42" \
                  "0.38174, 0.42248, 0.56701, 0.86365, 1.4361" \
                  "0.95519, 0.93796, 0.9426, 1.0392, 1.4611");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.040879, 0.048602, 0.067172, 0.12101, 0.53043" \
                  "0.066423, 0.082093, 0.10856, 0.15445, 0.5105" \
                  "0.11123, 0.13754, 0.18208, 0.24957, 0.49631" \
                  "0.19426, 0.23391, 0.30234, 0.40711, 0.62094" \
                  "0.3697, 0.42216, 0.51508, 0.65685, 0.94315");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.019592, 0.032511, 0.15038, 1.1295, 2.4984" \
                  "0.038369, 0.053236, 0.11038, 1.0163, 2.4348" \
                  "0.077956, 0.099757, 0.15314, 0.81292, 2.3261" \
                  "0.16491, 0.19625, 0.26976, 0.50001, 2.1414" \
                  "0.37184, 0.40883, 0.50318, 0.71289, 1.7684");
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
      capacitance : 0.0051675;
      rise_capacitance : 0.0054189;
      fall_capacitance : 0.0049162;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0053057;
      rise_capacitance : 0.0055808;
      fall_capacitance : 0.0050305;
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
          values ("1.4376, 1.4658, 1.5103, 1.5684, 1.6589" \
                  "1.4082, 1.4365, 1.4809, 1.539, 1.6295" \
                  "1.3947, 1.4229, 1.4674, 1.5255, 1.616" \
                  "1.3874, 1.4156, 1.46, 1.5181, 1.6086" \
                  "1.419, 1.447, 1.4911, 1.5488, 1.6385");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.15319, 0.17418, 0.20886, 0.25427, 0.32566" \
                  "0.15319, 0.17419, 0.20881, 0.25426, 0.32566" \
                  "0.15318, 0.17419, 0.20885, 0.25448, 0.32568" \
                  "0.15274, 0.17361, 0.20831, 0.25399, 0.3253" \
                  "0.15116, 0.17197, 0.20618, 0.25124, 0.32186");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("1.4334, 1.4612, 1.5069, 1.5683, 1.6665" \
                  "1.4048, 1.4326, 1.4783, 1.5397, 1.6379" \
                  "1.3909, 1.4188, 1.4646, 1.526, 1.6243" \
                  "1.382, 1.41, 1.4557, 1.5172, 1.6156" \
                  "1.444, 1.4718, 1.5172, 1.5782, 1.6758");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.20032, 0.2236, 0.26079, 0.30926, 0.38442" \
                  "0.20015, 0.22362, 0.2608, 0.30932, 0.38452" \
                  "0.20021, 0.22371, 0.26091, 0.30952, 0.38479" \
                  "0.2002, 0.22327, 0.2606, 0.30936, 0.38477" \
                  "0.19722, 0.21996, 0.25721, 0.3051, 0.37986");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("1.4376, 1.4658, 1.5103, 1.5684, 1.6589" \
                  "1.4082, 1.4365, 1.4809, 1.539, 1.6295" \
                  "1.3947, 1.4229, 1.4674, 1.5255, 1.616" \
                  "1.3874, 1.4156, 1.46, 1.5181, 1.6086" \
                  "1.419, 1.447, 1.4911, 1.5488, 1.6385");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.15319, 0.17418, 0.20886, 0.25427, 0.32566" \
                  "0.15319, 0.17419, 0.20881, 0.25426, 0.32566" \
                  "0.15318, 0.17419, 0.20885, 0.25448, 0.32568" \
                  "0.15274, 0.17361, 0.20831, 0.25399, 0.3253" \
                  "0.15116, 0.17197, 0.20618, 0.25124, 0.32186");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("1.4334, 1.4612, 1.5069, 1.5683, 1.6665" \
                  "1.4048, 1.4326, 1.4783, 1.5397, 1.6379" \
                  "1.3909, 1.4188, 1.4646, 1.526, 1.6243" \
                  "1.382, 1.41, 1.4557, 1.5172, 1.6156" \
                  "1.444, 1.4718, 1.5172, 1.5782, 1.6758");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.20032, 0.2236, 0.26079, 0.30926, 0.38442" \
                  "0.20015, 0.22362, 0.2608, 0.30932, 0.38452" \
                  "0.20021, 0.22371, 0.26091, 0.30952, 0.38479" \
                  "0.2002, 0.22327, 0.2606, 0.30936, 0.38477" \
                  "0.19722, 0.21996, 0.25721, 0.3051, 0.37986");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.41489, 0.40529, 0.38785, 0.36268, 0.3237" \
                  "0.41517, 0.4055, 0.38798, 0.36277, 0.32374" \
                  "0.41553, 0.40573, 0.38808, 0.3628, 0.32369" \
                  "0.41295, 0.40294, 0.38506, 0.35963, 0.32048" \
                  "0.41384, 0.4035, 0.38528, 0.35962, 0.32067");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.52918, 0.5217, 0.50732, 0.48626, 0.45269" \
                  "0.53033, 0.52262, 0.50806, 0.48688, 0.4532" \
                  "0.53249, 0.52442, 0.50957, 0.48818, 0.45431" \
                  "0.53265, 0.52402, 0.50868, 0.48692, 0.45279" \
                  "0.53882, 0.52946, 0.51333, 0.49097, 0.45647");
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
