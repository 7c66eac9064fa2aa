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
      capacitance : 0.005251;
      rise_capacitance : 0.0052505;
      fall_capacitance : 0.0052515;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0052207;
      rise_capacitance : 0.0052202;
      fall_capacitance : 0.0052212;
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
          values ("0.13912, 0.1684, 0.19778, 0.25664, 0.31549, 0.51143, 0.9028" \
                  "0.11325, 0.14308, 0.17138, 0.229, 0.28728, 0.48237, 0.8722" \
                  "0.099931, 0.12932, 0.15942, 0.22106, 0.27863, 0.47168, 0.85906" \
                  "0.10158, 0.1294, 0.15745, 0.21543, 0.27519, 0.46945, 0.85428" \
                  "0.10893, 0.13717, 0.16481, 0.21946, 0.27489, 0.46765, 0.85138" \
                  "0.1115, 0.14159, 0.17063, 0.2267, 0.28148, 0.46724, 0.85216" \
                  "0.070779, 0.11051, 0.14834, 0.21935, 0.28561, 0.4857, 0.8538");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.22699, 0.27957, 0.33219, 0.43734, 0.54237, 0.89243, 1.5941" \
                  "0.25624, 0.30161, 0.34956, 0.44902, 0.54991, 0.89213, 1.5911" \
                  "0.30577, 0.33804, 0.37713, 0.46624, 0.56236, 0.89827, 1.5877" \
                  "0.34652, 0.37664, 0.40752, 0.48633, 0.5761, 0.90263, 1.5875" \
                  "0.40759, 0.4269, 0.45703, 0.53372, 0.61643, 0.91704, 1.5876" \
                  "0.45545, 0.47615, 0.50322, 0.57142, 0.65116, 0.94187, 1.5887" \
                  "0.77399, 0.78868, 0.80666, 0.84974, 0.90059, 1.1194, 1.6865");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.15778, 0.19906, 0.24014, 0.32068, 0.39977, 0.65971, 1.1754" \
                  "0.13337, 0.15553, 0.18572, 0.26289, 0.34513, 0.61183, 1.1342" \
                  "0.15456, 0.17854, 0.20222, 0.24835, 0.31296, 0.57977, 1.1083" \
                  "0.16782, 0.19417, 0.22034, 0.2725, 0.32437, 0.5593, 1.0916" \
                  "0.19306, 0.22146, 0.24967, 0.30643, 0.36387, 0.55806, 1.062" \
                  "0.21445, 0.24447, 0.27383, 0.332, 0.39072, 0.59273, 1.0415" \
                  "0.30594, 0.34133, 0.37575, 0.44228, 0.50656, 0.71427, 1.144");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.38423, 0.48443, 0.58282, 0.77625, 0.96644, 1.5879, 2.8156" \
                  "0.25833, 0.37848, 0.48921, 0.70082, 0.90654, 1.5688, 2.814" \
                  "0.18998, 0.28591, 0.40709, 0.6328, 0.847, 1.5227, 2.8069" \
                  "0.22984, 0.2701, 0.34946, 0.57996, 0.80247, 1.4926, 2.7818" \
                  "0.31527, 0.36115, 0.40926, 0.51185, 0.71711, 1.4419, 2.7415" \
                  "0.39585, 0.44155, 0.49077, 0.59668, 0.70957, 1.4015, 2.7184" \
                  "0.82051, 0.8585, 0.89965, 0.99222, 1.0977, 1.5143, 2.6743");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("-0.012815, -0.029146, -0.045478, -0.078144, -0.11081, -0.2197, -0.43746" \
                  "-0.012823, -0.029152, -0.045483, -0.078148, -0.11081, -0.2197, -0.43747" \
                  "-0.012826, -0.029155, -0.045486, -0.07815, -0.11082, -0.2197, -0.43746" \
                  "-0.012827, -0.029156, -0.045487, -0.07815, -0.11082, -0.2197, -0.43747" \
                  "-0.012825, -0.029154, -0.045485, -0.07815, -0.11082, -0.21971, -0.43747" \
                  "-0.012823, -0.029153, -0.045484, -0.07815, -0.11082, -0.21971, -0.43747" \
                  "-0.01281, -0.029142, -0.045476, -0.078143, -0.11081, -0.2197, -0.43747");
        }
        fall_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("-0.0089509, -0.025282, -0.041614, -0.07428, -0.10695, -0.21584, -0.4336" \
                  "-0.0089583, -0.025288, -0.041619, -0.074284, -0.10695, -0.21584, -0.43361" \
                  "-0.0089609, -0.02529, -0.041621, -0.074286, -0.10695, -0.21584, -0.4336" \
                  "-0.008963, -0.025292, -0.041623, -0.074286, -0.10695, -0.21584, -0.43361" \
                  "-0.0089604, -0.025289, -0.041621, -0.074286, -0.10695, -0.21584, -0.43361" \
                  "-0.0089587, -0.025288, -0.04162, -0.074285, -0.10695, -0.21584, -0.43361" \
                  "-0.0089456, -0.025277, -0.04161, -0.074278, -0.10695, -0.21584, -0.43361");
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
          values ("0.14217, 0.1714, 0.20073, 0.2595, 0.31828, 0.51399, 0.90506" \
                  "0.11664, 0.14576, 0.174, 0.2316, 0.28987, 0.48481, 0.87437" \
                  "0.10291, 0.13225, 0.1623, 0.22366, 0.2809, 0.47392, 0.86112" \
                  "0.10427, 0.13207, 0.16012, 0.21803, 0.27765, 0.47154, 0.85625" \
                  "0.11133, 0.13954, 0.16716, 0.22181, 0.27728, 0.46981, 0.85318" \
                  "0.11381, 0.14385, 0.17286, 0.2289, 0.28369, 0.46942, 0.85382" \
                  "0.073086, 0.11275, 0.15051, 0.22143, 0.28761, 0.48759, 0.85568");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.23157, 0.28407, 0.33659, 0.44154, 0.5464, 0.89607, 1.5976" \
                  "0.25884, 0.30452, 0.35265, 0.45225, 0.55315, 0.89562, 1.5945" \
                  "0.30611, 0.33927, 0.37897, 0.46869, 0.56509, 0.90119, 1.5911" \
                  "0.34616, 0.37645, 0.40816, 0.48802, 0.57826, 0.90528, 1.5905" \
                  "0.40628, 0.42687, 0.45766, 0.53487, 0.61761, 0.91915, 1.5903" \
                  "0.45497, 0.47638, 0.50393, 0.57267, 0.65258, 0.94342, 1.5911" \
                  "0.77389, 0.78888, 0.80705, 0.85046, 0.90158, 1.1209, 1.688");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.15926, 0.20008, 0.24085, 0.32099, 0.39982, 0.65925, 1.1744" \
                  "0.13442, 0.15686, 0.18724, 0.2641, 0.34587, 0.61174, 1.1334" \
                  "0.15573, 0.17964, 0.2033, 0.24956, 0.31433, 0.58013, 1.1077" \
                  "0.16907, 0.1953, 0.22142, 0.27351, 0.32538, 0.56003, 1.0911" \
                  "0.19441, 0.22266, 0.25076, 0.30738, 0.36474, 0.55889, 1.0621" \
                  "0.21581, 0.2457, 0.27495, 0.33295, 0.39155, 0.59337, 1.0419" \
                  "0.3071, 0.34242, 0.37677, 0.44318, 0.50736, 0.71479, 1.1442");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.3806, 0.48061, 0.57879, 0.77189, 0.96189, 1.5833, 2.8116" \
                  "0.25833, 0.37674, 0.48669, 0.69737, 0.9026, 1.5643, 2.81" \
                  "0.19229, 0.2879, 0.40694, 0.63057, 0.84381, 1.5187, 2.8029" \
                  "0.23111, 0.27159, 0.35164, 0.57908, 0.80004, 1.4889, 2.7781" \
                  "0.31594, 0.3619, 0.41009, 0.51316, 0.71703, 1.4388, 2.7383" \
                  "0.3961, 0.44187, 0.49117, 0.5972, 0.71024, 1.3992, 2.7155" \
                  "0.8203, 0.85824, 0.89934, 0.99189, 1.0974, 1.5141, 2.6731");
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
