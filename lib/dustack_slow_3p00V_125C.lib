library (dustack_slow_3p00V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 3;
  voltage_map (VDD, 3);
  voltage_map (VSS, 0);
  operating_conditions (slow_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 3;
  }
  default_operating_conditions : slow_3p00V_125C;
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
    cell_leakage_power : 131189.4;
    leakage_power () {
      when : "!A&A_N";
      value : 131189.4;
    }
    leakage_power () {
      when : "A&!A_N";
      value : 131189.4;
    }
    pin (A) {
      direction : input;
      capacitance : 0.005491;
      rise_capacitance : 0.0054891;
      fall_capacitance : 0.0054929;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0052881;
      rise_capacitance : 0.0052862;
      fall_capacitance : 0.00529;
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
          values ("0.17766, 0.24554, 0.38212, 0.60994, 1.0662" \
                  "0.15297, 0.21848, 0.35303, 0.58023, 1.0358" \
                  "0.13831, 0.20478, 0.33834, 0.55985, 1.0119" \
                  "0.1388, 0.21158, 0.34511, 0.56058, 1.0034" \
                  "0.069368, 0.16346, 0.33201, 0.57675, 1.0149");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.28522, 0.40569, 0.64721, 1.0507, 1.8584" \
                  "0.30204, 0.41276, 0.64674, 1.0498, 1.8573" \
                  "0.39019, 0.46345, 0.66814, 1.054, 1.8538" \
                  "0.56639, 0.61028, 0.76724, 1.0992, 1.8602" \
                  "1.012, 1.0401, 1.1325, 1.3625, 1.9936");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.24279, 0.34333, 0.53576, 0.84762, 1.4644" \
                  "0.18816, 0.27815, 0.48247, 0.80357, 1.4266" \
                  "0.22848, 0.28941, 0.42393, 0.7511, 1.3862" \
                  "0.30228, 0.37391, 0.51409, 0.75452, 1.3472" \
                  "0.437, 0.52234, 0.68061, 0.93047, 1.4415");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.58048, 0.8121, 1.2662, 2.01, 3.4886" \
                  "0.48368, 0.73969, 1.2259, 1.9983, 3.4883" \
                  "0.31407, 0.61906, 1.1354, 1.9286, 3.4713" \
                  "0.51889, 0.63919, 1.0367, 1.8589, 3.3943" \
                  "1.0469, 1.1516, 1.3989, 1.8958, 3.3864");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.17766, 0.24554, 0.38212, 0.60994, 1.0662" \
                  "0.15297, 0.21848, 0.35303, 0.58023, 1.0358" \
                  "0.13831, 0.20478, 0.33834, 0.55985, 1.0119" \
                  "0.1388, 0.21158, 0.34511, 0.56058, 1.0034" \
                  "0.069368, 0.16346, 0.33201, 0.57675, 1.0149");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.28522, 0.40569, 0.64721, 1.0507, 1.8584" \
                  "0.30204, 0.41276, 0.64674, 1.0498, 1.8573" \
                  "0.39019, 0.46345, 0.66814, 1.054, 1.8538" \
                  "0.56639, 0.61028, 0.76724, 1.0992, 1.8602" \
                  "1.012, 1.0401, 1.1325, 1.3625, 1.9936");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.24279, 0.34333, 0.53576, 0.84762, 1.4644" \
                  "0.18816, 0.27815, 0.48247, 0.80357, 1.4266" \
                  "0.22848, 0.28941, 0.42393, 0.7511, 1.3862" \
                  "0.30228, 0.37391, 0.51409, 0.75452, 1.3472" \
                  "0.437, 0.52234, 0.68061, 0.93047, 1.4415");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.58048, 0.8121, 1.2662, 2.01, 3.4886" \
                  "0.48368, 0.73969, 1.2259, 1.9983, 3.4883" \
                  "0.31407, 0.61906, 1.1354, 1.9286, 3.4713" \
                  "0.51889, 0.63919, 1.0367, 1.8589, 3.3943" \
                  "1.0469, 1.1516, 1.3989, 1.8958, 3.3864");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.0082473, -0.034853, -0.088084, -0.17683, -0.35435" \
                  "-0.0083054, -0.034907, -0.088127, -0.17687, -0.35438" \
                  "-0.0082811, -0.034906, -0.088159, -0.17691, -0.35441" \
                  "-0.0079909, -0.034694, -0.08803, -0.17684, -0.35438" \
                  "-0.0069458, -0.033775, -0.08732, -0.17634, -0.35407");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.0079375, -0.03454, -0.08777, -0.17652, -0.35403" \
                  "-0.0080061, -0.034602, -0.087817, -0.17656, -0.35406" \
                  "-0.0080033, -0.034619, -0.087862, -0.1766, -0.3541" \
                  "-0.007738, -0.03443, -0.08775, -0.17655, -0.35408" \
                  "-0.0067129, -0.033535, -0.087068, -0.17607, -0.35379");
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
          values ("0.18825, 0.2562, 0.39268, 0.62058, 1.0767" \
                  "0.16267, 0.22801, 0.3629, 0.5904, 1.046" \
                  "0.14759, 0.21365, 0.34583, 0.56823, 1.0211" \
                  "0.14556, 0.21852, 0.35233, 0.56813, 1.0103" \
                  "0.074274, 0.16874, 0.33772, 0.58286, 1.0217");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.30245, 0.42359, 0.6654, 1.0686, 1.8759" \
                  "0.31259, 0.42605, 0.66264, 1.0673, 1.8747" \
                  "0.38797, 0.46789, 0.6787, 1.0677, 1.8703" \
                  "0.56005, 0.60967, 0.7705, 1.1073, 1.8727" \
                  "1.0091, 1.0387, 1.1334, 1.3664, 1.9988");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.23491, 0.33278, 0.52397, 0.83541, 1.4519" \
                  "0.18811, 0.27359, 0.47302, 0.79252, 1.4146" \
                  "0.228, 0.28862, 0.42193, 0.74379, 1.376" \
                  "0.30165, 0.37256, 0.51185, 0.75247, 1.3412" \
                  "0.4366, 0.52131, 0.67877, 0.92772, 1.438");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.53898, 0.77376, 1.2302, 1.9756, 3.4558" \
                  "0.44288, 0.70342, 1.191, 1.964, 3.4553" \
                  "0.306, 0.59086, 1.1058, 1.8978, 3.4389" \
                  "0.51355, 0.63416, 1.0197, 1.8347, 3.3672" \
                  "1.0441, 1.1475, 1.3935, 1.8918, 3.3683");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.18825, 0.2562, 0.39268, 0.62058, 1.0767" \
                  "0.16267, 0.22801, 0.3629, 0.5904, 1.046" \
                  "0.14759, 0.21365, 0.34583, 0.56823, 1.0211" \
                  "0.14556, 0.21852, 0.35233, 0.56813, 1.0103" \
                  "0.074274, 0.16874, 0.33772, 0.58286, 1.0217");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.30245, 0.42359, 0.6654, 1.0686, 1.8759" \
                  "0.31259, 0.42605, 0.66264, 1.0673, 1.8747" \
                  "0.38797, 0.46789, 0.6787, 1.0677, 1.8703" \
                  "0.56005, 0.60967, 0.7705, 1.1073, 1.8727" \
                  "1.0091, 1.0387, 1.1334, 1.3664, 1.9988");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.23491, 0.33278, 0.52397, 0.83541, 1.4519" \
                  "0.18811, 0.27359, 0.47302, 0.79252, 1.4146" \
                  "0.228, 0.28862, 0.42193, 0.74379, 1.376" \
                  "0.30165, 0.37256, 0.51185, 0.75247, 1.3412" \
                  "0.4366, 0.52131, 0.67877, 0.92772, 1.438");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.53898, 0.77376, 1.2302, 1.9756, 3.4558" \
                  "0.44288, 0.70342, 1.191, 1.964, 3.4553" \
                  "0.306, 0.59086, 1.1058, 1.8978, 3.4389" \
                  "0.51355, 0.63416, 1.0197, 1.8347, 3.3672" \
                  "1.0441, 1.1475, 1.3935, 1.8918, 3.3683");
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
    cell_leakage_power : 131189.6;
    leakage_power () {
      when : "!A&A_N&!B&B_N";
      value : 131191.5;
    }
    leakage_power () {
      when : "!A&A_N&B&!B_N";
      value : 131187.6;
    }
    leakage_power () {
      when : "A&!A_N&!B&B_N";
      value : 131191.5;
    }
    leakage_power () {
      when : "A&!A_N&B&!B_N";
      value : 131187.9;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0078994;
      rise_capacitance : 0.0078958;
      fall_capacitance : 0.007903;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0078519;
      rise_capacitance : 0.0078462;
      fall_capacitance : 0.0078576;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0086119;
      rise_capacitance : 0.0088493;
      fall_capacitance : 0.0083746;
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.0073817;
      rise_capacitance : 0.0073751;
      fall_capacitance : 0.0073883;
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
          values ("0.27468, 0.34263, 0.4788, 0.70617, 1.1612" \
                  "0.23083, 0.29638, 0.4304, 0.65659, 1.111" \
                  "0.14858, 0.2192, 0.35342, 0.57099, 1.0223" \
                  "0.095102, 0.17346, 0.30992, 0.52386, 0.95966" \
                  "0.1181, 0.19279, 0.33587, 0.55802, 0.97756");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.42749, 0.54816, 0.78933, 1.1915, 1.9974" \
                  "0.43333, 0.54692, 0.78347, 1.1876, 1.9951" \
                  "0.49997, 0.59396, 0.80785, 1.1906, 1.986" \
                  "0.83839, 0.87967, 1.0013, 1.277, 2.0005" \
                  "1.6149, 1.5201, 1.4589, 1.5918, 2.1561");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.31545, 0.40442, 0.59249, 0.90815, 1.5292" \
                  "0.26322, 0.33143, 0.50157, 0.8242, 1.4606" \
                  "0.29005, 0.32812, 0.41148, 0.65523, 1.3166" \
                  "0.35654, 0.41239, 0.51915, 0.69486, 1.1415" \
                  "0.48379, 0.5572, 0.69536, 0.91419, 1.3535");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.73194, 0.97699, 1.4463, 2.2058, 3.6992" \
                  "0.52564, 0.81886, 1.343, 2.1458, 3.6793" \
                  "0.25377, 0.39661, 1.0089, 1.9256, 3.5633" \
                  "0.43396, 0.50642, 0.66985, 1.5698, 3.3199" \
                  "0.91681, 1.0002, 1.1878, 1.5583, 3.0303");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.27468, 0.34263, 0.4788, 0.70617, 1.1612" \
                  "0.23083, 0.29638, 0.4304, 0.65659, 1.111" \
                  "0.14858, 0.2192, 0.35342, 0.57099, 1.0223" \
                  "0.095102, 0.17346, 0.30992, 0.52386, 0.95966" \
                  "0.1181, 0.19279, 0.33587, 0.55802, 0.97756");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.42749, 0.54816, 0.78933, 1.1915, 1.9974" \
                  "0.43333, 0.54692, 0.78347, 1.1876, 1.9951" \
                  "0.49997, 0.59396, 0.80785, 1.1906, 1.986" \
                  "0.83839, 0.87967, 1.0013, 1.277, 2.0005" \
                  "1.6149, 1.5201, 1.4589, 1.5918, 2.1561");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.31545, 0.40442, 0.59249, 0.90815, 1.5292" \
                  "0.26322, 0.33143, 0.50157, 0.8242, 1.4606" \
                  "0.29005, 0.32812, 0.41148, 0.65523, 1.3166" \
                  "0.35654, 0.41239, 0.51915, 0.69486, 1.1415" \
                  "0.48379, 0.5572, 0.69536, 0.91419, 1.3535");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.73194, 0.97699, 1.4463, 2.2058, 3.6992" \
                  "0.52564, 0.81886, 1.343, 2.1458, 3.6793" \
                  "0.25377, 0.39661, 1.0089, 1.9256, 3.5633" \
                  "0.43396, 0.50642, 0.66985, 1.5698, 3.3199" \
                  "0.91681, 1.0002, 1.1878, 1.5583, 3.0303");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.0070396, -0.033633, -0.086863, -0.17561, -0.35312" \
                  "-0.0071803, -0.03377, -0.086982, -0.1757, -0.35319" \
                  "-0.0073659, -0.033962, -0.087173, -0.17588, -0.35333" \
                  "-0.0071785, -0.033856, -0.087166, -0.17595, -0.35343" \
                  "-0.0062098, -0.033004, -0.086506, -0.1755, -0.3532");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.0087507, -0.03537, -0.088607, -0.17736, -0.35486" \
                  "-0.0088987, -0.035503, -0.088722, -0.17745, -0.35494" \
                  "-0.00907, -0.035684, -0.088904, -0.17762, -0.35508" \
                  "-0.0088401, -0.035549, -0.088886, -0.17768, -0.35518" \
                  "-0.007871, -0.034682, -0.088211, -0.17723, -0.35495");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.29472, 0.36941, 0.51367, 0.74894, 1.2168" \
                  "0.25521, 0.32908, 0.47251, 0.70724, 1.1748" \
                  "0.22426, 0.30016, 0.43989, 0.67066, 1.1358" \
                  "0.25571, 0.3271, 0.46062, 0.68268, 1.1385" \
                  "0.30419, 0.38504, 0.5329, 0.76088, 1.1999");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.48192, 0.60091, 0.84017, 1.241, 2.0417" \
                  "0.48893, 0.60397, 0.84009, 1.2406, 2.0415" \
                  "0.5424, 0.63768, 0.8554, 1.2447, 2.0384" \
                  "0.69698, 0.75442, 0.92496, 1.2724, 2.0407" \
                  "1.0275, 1.0719, 1.1894, 1.4535, 2.1235");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.24906, 0.35289, 0.55307, 0.87181, 1.4955" \
                  "0.21296, 0.30045, 0.50591, 0.83401, 1.4644" \
                  "0.2618, 0.31518, 0.44464, 0.77601, 1.4208" \
                  "0.33126, 0.39881, 0.53455, 0.76481, 1.3573" \
                  "0.4214, 0.50208, 0.65578, 0.90545, 1.418");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.75517, 0.99618, 1.4638, 2.2121, 3.669" \
                  "0.65543, 0.91553, 1.4113, 2.1911, 3.6676" \
                  "0.45787, 0.77619, 1.3021, 2.1016, 3.6373" \
                  "0.57142, 0.68807, 1.1444, 1.994, 3.5313" \
                  "1.0342, 1.1491, 1.4103, 1.9021, 3.4512");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : negative_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.29472, 0.36941, 0.51367, 0.74894, 1.2168" \
                  "0.25521, 0.32908, 0.47251, 0.70724, 1.1748" \
                  "0.22426, 0.30016, 0.43989, 0.67066, 1.1358" \
                  "0.25571, 0.3271, 0.46062, 0.68268, 1.1385" \
                  "0.30419, 0.38504, 0.5329, 0.76088, 1.1999");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.48192, 0.60091, 0.84017, 1.241, 2.0417" \
                  "0.48893, 0.60397, 0.84009, 1.2406, 2.0415" \
                  "0.5424, 0.63768, 0.8554, 1.2447, 2.0384" \
                  "0.69698, 0.75442, 0.92496, 1.2724, 2.0407" \
                  "1.0275, 1.0719, 1.1894, 1.4535, 2.1235");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.24906, 0.35289, 0.55307, 0.87181, 1.4955" \
                  "0.21296, 0.30045, 0.50591, 0.83401, 1.4644" \
                  "0.2618, 0.31518, 0.44464, 0.77601, 1.4208" \
                  "0.33126, 0.39881, 0.53455, 0.76481, 1.3573" \
                  "0.4214, 0.50208, 0.65578, 0.90545, 1.418");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.75517, 0.99618, 1.4638, 2.2121, 3.669" \
                  "0.65543, 0.91553, 1.4113, 2.1911, 3.6676" \
                  "0.45787, 0.77619, 1.3021, 2.1016, 3.6373" \
                  "0.57142, 0.68807, 1.1444, 1.994, 3.5313" \
                  "1.0342, 1.1491, 1.4103, 1.9021, 3.4512");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.011008, -0.037724, -0.091064, -0.17989, -0.35747" \
                  "-0.011026, -0.037735, -0.09107, -0.1799, -0.35748" \
                  "-0.011062, -0.037762, -0.091091, -0.17991, -0.3575" \
                  "-0.011008, -0.037715, -0.091067, -0.17991, -0.3575" \
                  "-0.010511, -0.037269, -0.090709, -0.17965, -0.35733");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.0054565, -0.031999, -0.085154, -0.17381, -0.35121" \
                  "-0.0054967, -0.032043, -0.085199, -0.17385, -0.35124" \
                  "-0.0054903, -0.03206, -0.085233, -0.17389, -0.35129" \
                  "-0.0052618, -0.031894, -0.085138, -0.17386, -0.35129" \
                  "-0.0043601, -0.031115, -0.084545, -0.17345, -0.35105");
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
          values ("0.20096, 0.26899, 0.40522, 0.63328, 1.09" \
                  "0.16112, 0.22597, 0.3594, 0.58598, 1.0422" \
                  "0.077317, 0.15186, 0.28856, 0.50692, 0.95925" \
                  "0.021581, 0.10987, 0.25449, 0.46872, 0.90357" \
                  "0.04873, 0.12728, 0.2756, 0.50313, 0.92457");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.31399, 0.43523, 0.67813, 1.0832, 1.8918" \
                  "0.32614, 0.43889, 0.67309, 1.0793, 1.8897" \
                  "0.41631, 0.49926, 0.70346, 1.0845, 1.882" \
                  "0.80644, 0.83008, 0.92789, 1.1854, 1.8982" \
                  "1.6629, 1.5382, 1.4246, 1.5195, 2.0634");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.2586, 0.35494, 0.55186, 0.8729, 1.4974" \
                  "0.22137, 0.28843, 0.45904, 0.78632, 1.4269" \
                  "0.26057, 0.30228, 0.38305, 0.61199, 1.2751" \
                  "0.30959, 0.36962, 0.48135, 0.66144, 1.0942" \
                  "0.42071, 0.49885, 0.64375, 0.86875, 1.3134");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.65809, 0.89519, 1.3501, 2.0959, 3.5747" \
                  "0.38376, 0.7119, 1.2427, 2.0374, 3.5566" \
                  "0.20659, 0.29397, 0.86135, 1.809, 3.4405" \
                  "0.38787, 0.459, 0.61656, 1.4154, 3.1958" \
                  "0.871, 0.94992, 1.1302, 1.4939, 2.901");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.20096, 0.26899, 0.40522, 0.63328, 1.09" \
                  "0.16112, 0.22597, 0.3594, 0.58598, 1.0422" \
                  "0.077317, 0.15186, 0.28856, 0.50692, 0.95925" \
                  "0.021581, 0.10987, 0.25449, 0.46872, 0.90357" \
                  "0.04873, 0.12728, 0.2756, 0.50313, 0.92457");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.31399, 0.43523, 0.67813, 1.0832, 1.8918" \
                  "0.32614, 0.43889, 0.67309, 1.0793, 1.8897" \
                  "0.41631, 0.49926, 0.70346, 1.0845, 1.882" \
                  "0.80644, 0.83008, 0.92789, 1.1854, 1.8982" \
                  "1.6629, 1.5382, 1.4246, 1.5195, 2.0634");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.2586, 0.35494, 0.55186, 0.8729, 1.4974" \
                  "0.22137, 0.28843, 0.45904, 0.78632, 1.4269" \
                  "0.26057, 0.30228, 0.38305, 0.61199, 1.2751" \
                  "0.30959, 0.36962, 0.48135, 0.66144, 1.0942" \
                  "0.42071, 0.49885, 0.64375, 0.86875, 1.3134");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.65809, 0.89519, 1.3501, 2.0959, 3.5747" \
                  "0.38376, 0.7119, 1.2427, 2.0374, 3.5566" \
                  "0.20659, 0.29397, 0.86135, 1.809, 3.4405" \
                  "0.38787, 0.459, 0.61656, 1.4154, 3.1958" \
                  "0.871, 0.94992, 1.1302, 1.4939, 2.901");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.33852, 0.41343, 0.55839, 0.79358, 1.2564" \
                  "0.31648, 0.39141, 0.53633, 0.77145, 1.2339" \
                  "0.28757, 0.36432, 0.51081, 0.7463, 1.2081" \
                  "0.25248, 0.33424, 0.48383, 0.71967, 1.1802" \
                  "0.13982, 0.23897, 0.41507, 0.67125, 1.1367");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.37521, 0.49446, 0.73179, 1.1289, 1.9315" \
                  "0.38303, 0.49981, 0.73473, 1.1299, 1.9311" \
                  "0.41451, 0.52298, 0.74902, 1.1374, 1.9333" \
                  "0.53048, 0.61401, 0.80949, 1.1712, 1.945" \
                  "0.92368, 0.96399, 1.0901, 1.3705, 2.0475");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.73095, 0.81997, 0.99545, 1.2891, 1.8862" \
                  "0.68577, 0.77509, 0.95116, 1.2455, 1.8434" \
                  "0.62591, 0.71644, 0.89576, 1.1948, 1.7972" \
                  "0.6257, 0.70554, 0.87694, 1.1719, 1.7807" \
                  "0.71414, 0.80464, 0.97402, 1.2474, 1.8185");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.68333, 0.88997, 1.315, 2.0426, 3.5234" \
                  "0.68104, 0.88809, 1.3137, 2.042, 3.5233" \
                  "0.63927, 0.85615, 1.2944, 2.0333, 3.5216" \
                  "0.54857, 0.77668, 1.2385, 1.9995, 3.5088" \
                  "0.72434, 0.89042, 1.2763, 2.0183, 3.4989");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.33852, 0.41343, 0.55839, 0.79358, 1.2564" \
                  "0.31648, 0.39141, 0.53633, 0.77145, 1.2339" \
                  "0.28757, 0.36432, 0.51081, 0.7463, 1.2081" \
                  "0.25248, 0.33424, 0.48383, 0.71967, 1.1802" \
                  "0.13982, 0.23897, 0.41507, 0.67125, 1.1367");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.37521, 0.49446, 0.73179, 1.1289, 1.9315" \
                  "0.38303, 0.49981, 0.73473, 1.1299, 1.9311" \
                  "0.41451, 0.52298, 0.74902, 1.1374, 1.9333" \
                  "0.53048, 0.61401, 0.80949, 1.1712, 1.945" \
                  "0.92368, 0.96399, 1.0901, 1.3705, 2.0475");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.73095, 0.81997, 0.99545, 1.2891, 1.8862" \
                  "0.68577, 0.77509, 0.95116, 1.2455, 1.8434" \
                  "0.62591, 0.71644, 0.89576, 1.1948, 1.7972" \
                  "0.6257, 0.70554, 0.87694, 1.1719, 1.7807" \
                  "0.71414, 0.80464, 0.97402, 1.2474, 1.8185");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.68333, 0.88997, 1.315, 2.0426, 3.5234" \
                  "0.68104, 0.88809, 1.3137, 2.042, 3.5233" \
                  "0.63927, 0.85615, 1.2944, 2.0333, 3.5216" \
                  "0.54857, 0.77668, 1.2385, 1.9995, 3.5088" \
                  "0.72434, 0.89042, 1.2763, 2.0183, 3.4989");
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
    cell_leakage_power : 146059;
    leakage_power () {
      when : "!A";
      value : 146022.6;
    }
    leakage_power () {
      when : "A";
      value : 146095.5;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001186;
      rise_capacitance : 0.001186;
      fall_capacitance : 0.0011861;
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
          values ("0.16411, 0.22457, 0.35225, 0.56763, 0.99432" \
                  "0.19475, 0.25228, 0.3775, 0.5922, 1.019" \
                  "0.27853, 0.32831, 0.44272, 0.65344, 1.0799" \
                  "0.43934, 0.49743, 0.6084, 0.79767, 1.2135" \
                  "0.74364, 0.82166, 0.95986, 1.163, 1.557");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.29699, 0.41266, 0.64178, 1.0192, 1.7944" \
                  "0.29157, 0.40516, 0.63645, 1.0168, 1.7936" \
                  "0.30066, 0.40328, 0.62475, 1.005, 1.7902" \
                  "0.38999, 0.4592, 0.64161, 1.0024, 1.7686" \
                  "0.70606, 0.74594, 0.85986, 1.1229, 1.7955");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.61401, 0.69746, 0.86085, 1.1305, 1.675" \
                  "0.55365, 0.63732, 0.80078, 1.0704, 1.6147" \
                  "0.40774, 0.49358, 0.66108, 0.93344, 1.4787" \
                  "0.24518, 0.32293, 0.47835, 0.73774, 1.2828" \
                  "0.045085, 0.12195, 0.26803, 0.51134, 1.0285");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.59916, 0.7753, 1.1383, 1.7762, 3.1217" \
                  "0.60253, 0.77811, 1.1398, 1.7763, 3.1209" \
                  "0.59439, 0.77156, 1.1354, 1.7752, 3.1203" \
                  "0.56856, 0.72758, 1.0994, 1.7466, 3.1007" \
                  "0.81445, 0.94272, 1.2417, 1.8077, 3.1021");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.006663, -0.033089, -0.086155, -0.17473, -0.35208" \
                  "-0.0066917, -0.033136, -0.086211, -0.17479, -0.35213" \
                  "-0.006665, -0.033168, -0.086281, -0.17488, -0.35223" \
                  "-0.0065574, -0.033147, -0.086348, -0.17501, -0.35239" \
                  "-0.0060893, -0.032825, -0.086205, -0.17505, -0.35257");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("-0.0099628, -0.036712, -0.090099, -0.17903, -0.35678" \
                  "-0.0099582, -0.036698, -0.090086, -0.17902, -0.35678" \
                  "-0.0099312, -0.036665, -0.090063, -0.17902, -0.35678" \
                  "-0.0096853, -0.03647, -0.089942, -0.17895, -0.35673" \
                  "-0.0089092, -0.035767, -0.089369, -0.1785, -0.35642");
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
          values ("0.15182, 0.22841, 0.37388, 0.60779, 1.0817" \
                  "0.096117, 0.17425, 0.31575, 0.54802, 1.0215" \
                  "-0.058269, 0.024242, 0.17914, 0.41781, 0.88793" \
                  "-0.30063, -0.17437, 0.0077433, 0.236, 0.70604" \
                  "-0.44498, -0.36974, -0.21956, 0.0099664, 0.43675");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.24745, 0.36908, 0.61389, 1.0346, 1.8532" \
                  "0.27842, 0.38836, 0.61971, 1.0339, 1.854" \
                  "0.3103, 0.42844, 0.64802, 1.0553, 1.8621" \
                  "0.60575, 0.64717, 0.80341, 1.1472, 1.8831" \
                  "1.444, 1.4085, 1.3794, 1.4466, 1.9875");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.069793, 0.093995, 0.15656, 0.33191, 0.94567" \
                  "0.11812, 0.1407, 0.19713, 0.35695, 0.95811" \
                  "0.21316, 0.252, 0.31839, 0.44266, 0.99151" \
                  "0.40119, 0.45965, 0.56042, 0.71329, 1.0908" \
                  "0.82483, 0.90127, 1.0383, 1.243, 1.6433");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.053127, 0.10704, 0.38546, 1.4786, 3.2388" \
                  "0.064828, 0.10536, 0.33374, 1.4209, 3.2111" \
                  "0.13406, 0.16721, 0.30116, 1.2842, 3.1268" \
                  "0.2918, 0.3377, 0.44478, 1.0085, 2.9579" \
                  "0.67625, 0.73135, 0.86105, 1.1477, 2.6632");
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
    cell_leakage_power : 120872.8;
    leakage_power () {
      when : "!A&A_N";
      value : 120873.9;
    }
    leakage_power () {
      when : "A&!A_N";
      value : 120871.8;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0055519;
      rise_capacitance : 0.0057409;
      fall_capacitance : 0.0053628;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0057136;
      rise_capacitance : 0.0059238;
      fall_capacitance : 0.0055035;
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
          values ("1.5788, 1.623, 1.6931, 1.7864, 1.9377" \
                  "1.5554, 1.5997, 1.6697, 1.763, 1.9144" \
                  "1.5405, 1.5847, 1.6548, 1.7481, 1.8995" \
                  "1.5377, 1.5818, 1.6519, 1.7453, 1.8967" \
                  "1.6045, 1.6488, 1.7187, 1.8118, 1.9627");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.17128, 0.2054, 0.26076, 0.33876, 0.47824" \
                  "0.17108, 0.20535, 0.26072, 0.3386, 0.47816" \
                  "0.17125, 0.20536, 0.26053, 0.33851, 0.47818" \
                  "0.17077, 0.20494, 0.25996, 0.33838, 0.47776" \
                  "0.17165, 0.20558, 0.2605, 0.33864, 0.47743");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("1.4713, 1.5147, 1.5835, 1.6739, 1.8171" \
                  "1.4482, 1.4916, 1.5605, 1.6509, 1.7941" \
                  "1.4339, 1.4774, 1.5462, 1.6367, 1.78" \
                  "1.4376, 1.4813, 1.5501, 1.6409, 1.7845" \
                  "1.5555, 1.5991, 1.6681, 1.7587, 1.9018");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.18671, 0.21957, 0.27053, 0.33753, 0.44791" \
                  "0.18683, 0.2197, 0.27061, 0.33748, 0.44796" \
                  "0.18688, 0.21977, 0.27077, 0.3378, 0.44826" \
                  "0.18716, 0.2202, 0.27119, 0.33818, 0.44863" \
                  "0.18799, 0.22091, 0.27166, 0.33865, 0.4484");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("1.5788, 1.623, 1.6931, 1.7864, 1.9377" \
                  "1.5554, 1.5997, 1.6697, 1.763, 1.9144" \
                  "1.5405, 1.5847, 1.6548, 1.7481, 1.8995" \
                  "1.5377, 1.5818, 1.6519, 1.7453, 1.8967" \
                  "1.6045, 1.6488, 1.7187, 1.8118, 1.9627");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.17128, 0.2054, 0.26076, 0.33876, 0.47824" \
                  "0.17108, 0.20535, 0.26072, 0.3386, 0.47816" \
                  "0.17125, 0.20536, 0.26053, 0.33851, 0.47818" \
                  "0.17077, 0.20494, 0.25996, 0.33838, 0.47776" \
                  "0.17165, 0.20558, 0.2605, 0.33864, 0.47743");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("1.4713, 1.5147, 1.5835, 1.6739, 1.8171" \
                  "1.4482, 1.4916, 1.5605, 1.6509, 1.7941" \
                  "1.4339, 1.4774, 1.5462, 1.6367, 1.78" \
                  "1.4376, 1.4813, 1.5501, 1.6409, 1.7845" \
                  "1.5555, 1.5991, 1.6681, 1.7587, 1.9018");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.18671, 0.21957, 0.27053, 0.33753, 0.44791" \
                  "0.18683, 0.2197, 0.27061, 0.33748, 0.44796" \
                  "0.18688, 0.21977, 0.27077, 0.3378, 0.44826" \
                  "0.18716, 0.2202, 0.27119, 0.33818, 0.44863" \
                  "0.18799, 0.22091, 0.27166, 0.33865, 0.4484");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.11458, 0.11015, 0.1037, 0.097342, 0.091377" \
                  "0.11483, 0.11034, 0.10381, 0.097403, 0.0914" \
                  "0.11531, 0.1107, 0.10405, 0.097542, 0.091471" \
                  "0.11595, 0.11114, 0.10427, 0.097623, 0.091495" \
                  "0.1234, 0.11825, 0.11096, 0.10395, 0.097276");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.14767, 0.14496, 0.14036, 0.13509, 0.12986" \
                  "0.14826, 0.14541, 0.14068, 0.13532, 0.13003" \
                  "0.14953, 0.14644, 0.14149, 0.13598, 0.13054" \
                  "0.15207, 0.1486, 0.14329, 0.1375, 0.13188" \
                  "0.16441, 0.16043, 0.1545, 0.14814, 0.14187");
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
