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
      capacitance : 0.0054587;
      rise_capacitance : 0.0054556;
      fall_capacitance : 0.0054617;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.005423;
      rise_capacitance : 0.0054199;
      fall_capacitance : 0.005426;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (grid_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.16827, 0.20235, 0.23649, 0.37317, 0.48706, 0.60094, 1.0567" \
                  "0.14724, 0.18002, 0.21327, 0.34844, 0.46191, 0.5755, 1.0301" \
                  "0.13315, 0.16683, 0.20024, 0.33742, 0.44823, 0.56027, 1.0108" \
                  "0.13348, 0.16896, 0.20311, 0.33493, 0.44634, 0.5598, 1.0055" \
                  "0.12963, 0.1677, 0.20413, 0.33983, 0.44873, 0.55871, 1.0048" \
                  "0.10231, 0.14645, 0.18856, 0.34209, 0.4583, 0.56904, 1.0044" \
                  "0.059402, 0.10817, 0.15488, 0.32524, 0.45278, 0.57185, 1.0121");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.26897, 0.32907, 0.38927, 0.63027, 0.8313, 1.0326, 1.8395" \
                  "0.28978, 0.34406, 0.40057, 0.63278, 0.83187, 1.0324, 1.8373" \
                  "0.37549, 0.41064, 0.45347, 0.65915, 0.84717, 1.041, 1.8328" \
                  "0.45956, 0.48771, 0.52489, 0.70545, 0.87668, 1.0589, 1.8357" \
                  "0.54615, 0.56764, 0.59673, 0.76119, 0.92006, 1.0901, 1.84" \
                  "0.76638, 0.78331, 0.80419, 0.92149, 1.0528, 1.2042, 1.8857" \
                  "0.99964, 1.0117, 1.0279, 1.1209, 1.2257, 1.3515, 1.9786");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.21247, 0.26164, 0.31039, 0.50097, 0.65719, 0.8125, 1.4302" \
                  "0.17331, 0.21243, 0.25843, 0.4547, 0.61446, 0.77207, 1.3951" \
                  "0.21576, 0.2468, 0.27768, 0.41013, 0.56512, 0.72495, 1.3566" \
                  "0.25229, 0.28632, 0.32001, 0.45565, 0.57049, 0.70109, 1.3316" \
                  "0.28279, 0.31904, 0.3544, 0.49412, 0.61288, 0.73392, 1.3147" \
                  "0.34889, 0.38934, 0.4285, 0.57775, 0.69898, 0.82152, 1.3354" \
                  "0.41042, 0.45348, 0.49528, 0.65368, 0.77947, 0.90332, 1.4125");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.50205, 0.61986, 0.73609, 1.1921, 1.5659, 1.9372, 3.4166" \
                  "0.40519, 0.5363, 0.66217, 1.1505, 1.543, 1.9252, 3.4156" \
                  "0.29244, 0.40881, 0.54656, 1.0578, 1.4628, 1.8579, 3.4001" \
                  "0.39701, 0.45211, 0.50953, 0.99651, 1.412, 1.8131, 3.3543" \
                  "0.50016, 0.5552, 0.61401, 0.96124, 1.381, 1.7874, 3.3304" \
                  "0.76628, 0.8165, 0.87096, 1.1256, 1.3766, 1.77, 3.3132" \
                  "1.0421, 1.0889, 1.1389, 1.3737, 1.6059, 1.8607, 3.3372");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("-0.010214, -0.02352, -0.036829, -0.090074, -0.13445, -0.17883, -0.35634" \
                  "-0.010288, -0.023584, -0.036889, -0.090122, -0.13449, -0.17886, -0.35636" \
                  "-0.010281, -0.023597, -0.036913, -0.090166, -0.13454, -0.17891, -0.35639" \
                  "-0.010166, -0.023504, -0.036837, -0.090132, -0.13452, -0.1789, -0.3564" \
                  "-0.010011, -0.023366, -0.036715, -0.090055, -0.13447, -0.17886, -0.35637" \
                  "-0.0095091, -0.022902, -0.036286, -0.089741, -0.13421, -0.17865, -0.35625" \
                  "-0.0089617, -0.022378, -0.035785, -0.089327, -0.13386, -0.17835, -0.35606");
        }
        fall_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("-0.0061238, -0.01943, -0.032739, -0.085986, -0.13036, -0.17474, -0.35226" \
                  "-0.0061994, -0.019495, -0.032799, -0.086034, -0.13041, -0.17478, -0.35228" \
                  "-0.006196, -0.019511, -0.032825, -0.086079, -0.13045, -0.17482, -0.35231" \
                  "-0.0060838, -0.01942, -0.032751, -0.086045, -0.13043, -0.17482, -0.35231" \
                  "-0.0059294, -0.019284, -0.032631, -0.085969, -0.13038, -0.17477, -0.35229" \
                  "-0.0054295, -0.018821, -0.032203, -0.085655, -0.13013, -0.17456, -0.35217" \
                  "-0.0048822, -0.018297, -0.031703, -0.085242, -0.12978, -0.17426, -0.35198");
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
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.17183, 0.20585, 0.23993, 0.37645, 0.49022, 0.604, 1.0594" \
                  "0.15051, 0.18324, 0.21645, 0.35154, 0.46495, 0.57844, 1.0328" \
                  "0.13637, 0.16994, 0.20331, 0.34005, 0.45083, 0.56289, 1.0133" \
                  "0.13648, 0.17186, 0.20594, 0.33768, 0.44899, 0.56226, 1.0078" \
                  "0.13255, 0.17053, 0.20688, 0.34241, 0.45128, 0.56121, 1.0069" \
                  "0.10515, 0.14921, 0.19125, 0.34456, 0.46067, 0.57136, 1.0066" \
                  "0.06222, 0.11092, 0.15756, 0.32771, 0.45513, 0.57412, 1.0143");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.27438, 0.33442, 0.39452, 0.63514, 0.83592, 1.037, 1.8438" \
                  "0.29363, 0.3482, 0.40481, 0.63714, 0.83633, 1.0367, 1.8415" \
                  "0.376, 0.41222, 0.45564, 0.66241, 0.8507, 1.0446, 1.8368" \
                  "0.45956, 0.48869, 0.52634, 0.70767, 0.87944, 1.0619, 1.8392" \
                  "0.54578, 0.5681, 0.59774, 0.76304, 0.92211, 1.0926, 1.8433" \
                  "0.76604, 0.78335, 0.80455, 0.92281, 1.0546, 1.206, 1.8883" \
                  "0.99907, 1.0116, 1.028, 1.1218, 1.2271, 1.3532, 1.9805");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.2138, 0.26251, 0.31094, 0.50085, 0.65678, 0.81186, 1.429" \
                  "0.1752, 0.2143, 0.25999, 0.45515, 0.61443, 0.77173, 1.3941" \
                  "0.2172, 0.24814, 0.27895, 0.41156, 0.56605, 0.72535, 1.3559" \
                  "0.2538, 0.2877, 0.32127, 0.45671, 0.57152, 0.70214, 1.3314" \
                  "0.28433, 0.32043, 0.35568, 0.4951, 0.61374, 0.73475, 1.3148" \
                  "0.35035, 0.39068, 0.42975, 0.57869, 0.69974, 0.82217, 1.3358" \
                  "0.4118, 0.45476, 0.49646, 0.6546, 0.78022, 0.90394, 1.4129");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.49725, 0.61499, 0.7311, 1.1868, 1.5606, 1.9319, 3.412" \
                  "0.40226, 0.53272, 0.65815, 1.1456, 1.5378, 1.9199, 3.411" \
                  "0.29443, 0.40987, 0.5456, 1.0541, 1.4584, 1.8533, 3.3956" \
                  "0.39778, 0.45295, 0.51077, 0.99419, 1.4084, 1.8091, 3.3503" \
                  "0.5006, 0.55565, 0.61451, 0.96075, 1.3783, 1.784, 3.3267" \
                  "0.76637, 0.81655, 0.87097, 1.1257, 1.3768, 1.7686, 3.3103" \
                  "1.0422, 1.0889, 1.1389, 1.3736, 1.6058, 1.8608, 3.3351");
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
