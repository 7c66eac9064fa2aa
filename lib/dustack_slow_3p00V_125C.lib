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
      capacitance : 0.0054905;
      rise_capacitance : 0.0054873;
      fall_capacitance : 0.0054938;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0052876;
      rise_capacitance : 0.0052844;
      fall_capacitance : 0.0052908;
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
          values ("0.17754, 0.21145, 0.24548, 0.38206, 0.49602, 0.61003, 1.0664" \
                  "0.15295, 0.18552, 0.21845, 0.35304, 0.46652, 0.58027, 1.0359" \
                  "0.13824, 0.17164, 0.20457, 0.33821, 0.44789, 0.5598, 1.0119" \
                  "0.141, 0.17578, 0.20934, 0.33879, 0.44792, 0.55916, 1.0051" \
                  "0.13878, 0.17588, 0.21154, 0.34498, 0.4522, 0.56048, 1.0034" \
                  "0.11244, 0.15566, 0.19699, 0.34836, 0.46335, 0.57309, 1.0054" \
                  "0.069422, 0.11747, 0.16353, 0.33199, 0.45847, 0.57675, 1.0149");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.28533, 0.34547, 0.40583, 0.64772, 0.8494, 1.0512, 1.8588" \
                  "0.30188, 0.35603, 0.41262, 0.64704, 0.84819, 1.0501, 1.8575" \
                  "0.3897, 0.4221, 0.46314, 0.66801, 0.85799, 1.0542, 1.854" \
                  "0.48135, 0.50396, 0.53689, 0.71129, 0.88471, 1.0699, 1.8556" \
                  "0.56527, 0.58313, 0.60943, 0.7667, 0.92536, 1.099, 1.8603" \
                  "0.77884, 0.79513, 0.81538, 0.93047, 1.0606, 1.2116, 1.9052" \
                  "1.0116, 1.0236, 1.0396, 1.1319, 1.2363, 1.362, 1.9935");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.24353, 0.29425, 0.34392, 0.53585, 0.69224, 0.84743, 1.4642" \
                  "0.18817, 0.22977, 0.27847, 0.48247, 0.64484, 0.80348, 1.4265" \
                  "0.22819, 0.25883, 0.28916, 0.42383, 0.58618, 0.75091, 1.386" \
                  "0.26816, 0.30226, 0.33597, 0.47144, 0.58578, 0.72271, 1.3629" \
                  "0.30215, 0.33834, 0.3737, 0.51388, 0.63302, 0.75437, 1.3471" \
                  "0.37371, 0.41417, 0.45327, 0.60237, 0.724, 0.8472, 1.3625" \
                  "0.43687, 0.48032, 0.52228, 0.68056, 0.80625, 0.93029, 1.4413");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.58091, 0.69721, 0.81235, 1.2658, 1.6386, 2.0094, 3.4883" \
                  "0.4839, 0.6146, 0.73991, 1.2257, 1.6163, 1.998, 3.4881" \
                  "0.31418, 0.46587, 0.61887, 1.1352, 1.5361, 1.9285, 3.4712" \
                  "0.41368, 0.4713, 0.54076, 1.0777, 1.4885, 1.8841, 3.4214" \
                  "0.51864, 0.57717, 0.63899, 1.0365, 1.459, 1.8586, 3.3942" \
                  "0.77872, 0.8334, 0.89191, 1.1584, 1.4323, 1.8379, 3.3692" \
                  "1.0466, 1.0974, 1.1513, 1.3988, 1.6376, 1.8957, 3.3862");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("-0.0082294, -0.021536, -0.034847, -0.088095, -0.13247, -0.17685, -0.35436" \
                  "-0.0082977, -0.021596, -0.034901, -0.088138, -0.13251, -0.17688, -0.35439" \
                  "-0.008281, -0.021597, -0.034912, -0.088167, -0.13254, -0.17692, -0.35442" \
                  "-0.0081521, -0.02149, -0.034822, -0.088117, -0.13251, -0.1769, -0.35441" \
                  "-0.0079891, -0.021346, -0.034694, -0.088033, -0.13245, -0.17685, -0.35439" \
                  "-0.0074876, -0.020881, -0.034264, -0.087714, -0.13219, -0.17663, -0.35426" \
                  "-0.0069471, -0.020364, -0.03377, -0.087306, -0.13184, -0.17633, -0.35407");
        }
        fall_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("-0.0079205, -0.021226, -0.034534, -0.087781, -0.13216, -0.17653, -0.35404" \
                  "-0.0079973, -0.021295, -0.034598, -0.087829, -0.1322, -0.17657, -0.35407" \
                  "-0.0080044, -0.021314, -0.034625, -0.087869, -0.13224, -0.17661, -0.35411" \
                  "-0.00789, -0.021221, -0.034548, -0.08783, -0.13222, -0.1766, -0.35411" \
                  "-0.0077369, -0.021087, -0.03443, -0.087754, -0.13216, -0.17656, -0.35409" \
                  "-0.0072482, -0.020637, -0.034015, -0.087451, -0.13192, -0.17635, -0.35397" \
                  "-0.0067136, -0.020127, -0.03353, -0.087054, -0.13158, -0.17606, -0.35378");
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
          values ("0.18807, 0.22198, 0.25603, 0.3927, 0.50668, 0.62066, 1.0768" \
                  "0.16267, 0.19504, 0.22798, 0.36294, 0.47663, 0.59045, 1.0461" \
                  "0.14749, 0.18064, 0.21342, 0.34569, 0.45572, 0.56813, 1.0211" \
                  "0.14867, 0.18343, 0.21699, 0.34664, 0.45565, 0.56635, 1.0131" \
                  "0.14552, 0.18272, 0.21846, 0.35219, 0.45966, 0.568, 1.0103" \
                  "0.11796, 0.16137, 0.20285, 0.3546, 0.46981, 0.57977, 1.0125" \
                  "0.07433, 0.12257, 0.1688, 0.3377, 0.4644, 0.58285, 1.0217");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.30249, 0.36313, 0.42376, 0.66588, 0.86746, 1.0691, 1.8763" \
                  "0.31244, 0.36832, 0.42608, 0.663, 0.86543, 1.0676, 1.875" \
                  "0.38753, 0.42331, 0.4673, 0.67851, 0.87054, 1.0679, 1.8705" \
                  "0.47585, 0.50212, 0.53726, 0.71691, 0.89369, 1.0807, 1.8697" \
                  "0.55914, 0.5802, 0.60888, 0.77003, 0.93094, 1.1071, 1.8728" \
                  "0.77479, 0.79241, 0.81382, 0.93268, 1.0646, 1.2162, 1.9142" \
                  "1.0087, 1.0214, 1.0381, 1.1328, 1.239, 1.366, 1.9987");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.23571, 0.2846, 0.33328, 0.52405, 0.68018, 0.83522, 1.4516" \
                  "0.18809, 0.22763, 0.27379, 0.47305, 0.63436, 0.79248, 1.4145" \
                  "0.22768, 0.25809, 0.28838, 0.42184, 0.58078, 0.74363, 1.3759" \
                  "0.26757, 0.30123, 0.33458, 0.46966, 0.58461, 0.71972, 1.3548" \
                  "0.30152, 0.33732, 0.37235, 0.51163, 0.63066, 0.75231, 1.341" \
                  "0.37309, 0.41323, 0.45206, 0.6003, 0.72138, 0.84422, 1.36" \
                  "0.43647, 0.47955, 0.52123, 0.67872, 0.80392, 0.92753, 1.4377");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.01, 0.015, 0.02, 0.04");
          values ("0.53963, 0.65779, 0.7741, 1.2298, 1.6036, 1.975, 3.4555" \
                  "0.44323, 0.57704, 0.7037, 1.1909, 1.5818, 1.9637, 3.4551" \
                  "0.30612, 0.44101, 0.59074, 1.1056, 1.5058, 1.8977, 3.4388" \
                  "0.40901, 0.46712, 0.53357, 1.0538, 1.4622, 1.8567, 3.392" \
                  "0.51331, 0.57184, 0.63397, 1.0196, 1.437, 1.8344, 3.367" \
                  "0.77453, 0.82855, 0.88662, 1.1532, 1.4241, 1.8228, 3.3466" \
                  "1.0438, 1.0939, 1.1471, 1.3934, 1.6325, 1.8917, 3.3681");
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
