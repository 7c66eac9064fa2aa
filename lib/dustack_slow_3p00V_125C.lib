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
      rise_capacitance : 0.007895;
      fall_capacitance : 0.0079039;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0078516;
      rise_capacitance : 0.0078456;
      fall_capacitance : 0.0078576;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0086114;
      rise_capacitance : 0.0088482;
      fall_capacitance : 0.0083746;
    }
    pin (B_N) {
      direction : input;
      capacitance : 0.0073815;
      rise_capacitance : 0.0073735;
      fall_capacitance : 0.0073895;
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
          values ("0.27447, 0.30843, 0.34244, 0.41055, 0.47872, 0.70612, 1.1613" \
                  "0.23067, 0.26326, 0.29621, 0.36291, 0.43022, 0.65647, 1.111" \
                  "0.18768, 0.22304, 0.25443, 0.31767, 0.38282, 0.60625, 1.0596" \
                  "0.14833, 0.18402, 0.21885, 0.28728, 0.35315, 0.57076, 1.0221" \
                  "0.10386, 0.14315, 0.17973, 0.24832, 0.31434, 0.53391, 0.9746" \
                  "0.095278, 0.13576, 0.17354, 0.24376, 0.30986, 0.52372, 0.95958" \
                  "0.11821, 0.1558, 0.19287, 0.26544, 0.33591, 0.55801, 0.9775");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.4278, 0.48822, 0.54858, 0.66918, 0.78973, 1.1918, 1.9978" \
                  "0.43347, 0.48994, 0.5471, 0.66281, 0.7836, 1.1877, 1.9953" \
                  "0.45832, 0.511, 0.56555, 0.67807, 0.79313, 1.1849, 1.9908" \
                  "0.49995, 0.54515, 0.59395, 0.69829, 0.80787, 1.1907, 1.9861" \
                  "0.65253, 0.68694, 0.72438, 0.79911, 0.88508, 1.2223, 1.9893" \
                  "0.83866, 0.85719, 0.87981, 0.93506, 1.0014, 1.2768, 2.0005" \
                  "1.6152, 1.5626, 1.5201, 1.4692, 1.4586, 1.5915, 2.156");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.31611, 0.35988, 0.40508, 0.49809, 0.59271, 0.90809, 1.5289" \
                  "0.2633, 0.29588, 0.33161, 0.41202, 0.50164, 0.82404, 1.4603" \
                  "0.26247, 0.28278, 0.30562, 0.36008, 0.42729, 0.72677, 1.382" \
                  "0.28957, 0.30883, 0.32767, 0.36466, 0.41106, 0.65494, 1.3161" \
                  "0.32702, 0.35185, 0.37607, 0.42341, 0.47002, 0.62645, 1.2041" \
                  "0.35635, 0.38461, 0.41219, 0.46605, 0.51898, 0.69473, 1.1415" \
                  "0.48373, 0.5209, 0.55712, 0.62729, 0.69524, 0.91405, 1.3534");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.73251, 0.8562, 0.97718, 1.2137, 1.4459, 2.2053, 3.6988" \
                  "0.52604, 0.67514, 0.81893, 1.0884, 1.3427, 2.1455, 3.679" \
                  "0.30219, 0.41682, 0.56618, 0.88381, 1.173, 2.0371, 3.6315" \
                  "0.25339, 0.31044, 0.39652, 0.68161, 1.0083, 1.9252, 3.5631" \
                  "0.33724, 0.3688, 0.40121, 0.49037, 0.69324, 1.7264, 3.4147" \
                  "0.43376, 0.46933, 0.50625, 0.58393, 0.66975, 1.5697, 3.3198" \
                  "0.91676, 0.95757, 1, 1.0902, 1.1876, 1.5583, 3.0302");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("-0.0070321, -0.020332, -0.033636, -0.060253, -0.086874, -0.17562, -0.35314" \
                  "-0.0071781, -0.02047, -0.033767, -0.060372, -0.086984, -0.17571, -0.3532" \
                  "-0.0073003, -0.020593, -0.03389, -0.06049, -0.087096, -0.17581, -0.35327" \
                  "-0.0073631, -0.020661, -0.033961, -0.060566, -0.087175, -0.17588, -0.35334" \
                  "-0.0073228, -0.020643, -0.033963, -0.060595, -0.087221, -0.17596, -0.35342" \
                  "-0.0071726, -0.020517, -0.033856, -0.06052, -0.087168, -0.17595, -0.35344" \
                  "-0.0062082, -0.01961, -0.033004, -0.059769, -0.086508, -0.1755, -0.35321");
        }
        fall_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("-0.0087366, -0.02205, -0.035364, -0.061991, -0.088617, -0.17737, -0.35489" \
                  "-0.0088873, -0.022191, -0.035497, -0.06211, -0.088727, -0.17746, -0.35495" \
                  "-0.0090078, -0.022312, -0.035615, -0.062225, -0.088837, -0.17756, -0.35502" \
                  "-0.0090637, -0.022372, -0.03568, -0.062294, -0.088909, -0.17762, -0.35509" \
                  "-0.0090017, -0.022338, -0.035667, -0.062312, -0.088947, -0.1777, -0.35516" \
                  "-0.0088402, -0.022199, -0.035549, -0.062228, -0.088887, -0.17769, -0.35518" \
                  "-0.0078698, -0.021279, -0.034681, -0.061461, -0.088211, -0.17723, -0.35495");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.29461, 0.33222, 0.36924, 0.44194, 0.51349, 0.74883, 1.2168" \
                  "0.25512, 0.29234, 0.32902, 0.40123, 0.47244, 0.70721, 1.1748" \
                  "0.23308, 0.26952, 0.30546, 0.37644, 0.4468, 0.6802, 1.147" \
                  "0.22408, 0.26248, 0.30004, 0.37098, 0.4398, 0.67067, 1.1359" \
                  "0.23663, 0.27282, 0.30822, 0.37733, 0.44536, 0.67243, 1.1321" \
                  "0.25565, 0.29195, 0.32703, 0.3946, 0.4605, 0.68261, 1.1385" \
                  "0.30419, 0.34544, 0.38502, 0.46059, 0.53288, 0.76086, 1.1999");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.48192, 0.54145, 0.60099, 0.72047, 0.84043, 1.2414, 2.042" \
                  "0.48895, 0.54631, 0.6039, 0.7204, 0.8402, 1.2408, 2.0417" \
                  "0.50919, 0.56243, 0.61733, 0.73093, 0.84745, 1.2405, 2.0405" \
                  "0.54189, 0.58794, 0.6373, 0.74316, 0.85523, 1.2449, 2.0386" \
                  "0.62958, 0.66032, 0.69698, 0.78507, 0.88502, 1.2542, 2.039" \
                  "0.69611, 0.72108, 0.75385, 0.83467, 0.92462, 1.2722, 2.0408" \
                  "1.0268, 1.0478, 1.0713, 1.1255, 1.1888, 1.4533, 2.1234");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.24954, 0.30138, 0.35326, 0.4547, 0.55323, 0.87188, 1.4954" \
                  "0.213, 0.25359, 0.30061, 0.40307, 0.50604, 0.83406, 1.4645" \
                  "0.23333, 0.25645, 0.28583, 0.36601, 0.46493, 0.80117, 1.4392" \
                  "0.2615, 0.28828, 0.31503, 0.36874, 0.44454, 0.77593, 1.4208" \
                  "0.30258, 0.33409, 0.36564, 0.42899, 0.49265, 0.73401, 1.3862" \
                  "0.33102, 0.36488, 0.39862, 0.46624, 0.53435, 0.76469, 1.3572" \
                  "0.4213, 0.46207, 0.50193, 0.57964, 0.65561, 0.90525, 1.4178");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.75552, 0.87658, 0.99627, 1.2321, 1.4636, 2.2118, 3.6688" \
                  "0.6556, 0.78771, 0.91571, 1.1666, 1.4113, 2.1911, 3.6674" \
                  "0.553, 0.70221, 0.8395, 1.0983, 1.3466, 2.1416, 3.66" \
                  "0.45835, 0.62581, 0.77622, 1.0479, 1.3021, 2.1016, 3.6372" \
                  "0.46766, 0.52536, 0.64201, 0.94465, 1.2185, 2.039, 3.5705" \
                  "0.57127, 0.6289, 0.68794, 0.85747, 1.1442, 1.9938, 3.5312" \
                  "1.034, 1.0899, 1.1489, 1.2751, 1.4102, 1.902, 3.451");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("-0.011003, -0.024374, -0.037729, -0.064414, -0.09108, -0.17991, -0.35749" \
                  "-0.011018, -0.024379, -0.03773, -0.064411, -0.091076, -0.17991, -0.35749" \
                  "-0.011037, -0.024396, -0.037743, -0.06442, -0.091084, -0.17992, -0.35749" \
                  "-0.011054, -0.024411, -0.037758, -0.064432, -0.091095, -0.17993, -0.35751" \
                  "-0.01105, -0.024406, -0.037754, -0.064432, -0.091097, -0.17994, -0.35751" \
                  "-0.011009, -0.024368, -0.037718, -0.064401, -0.091071, -0.17992, -0.3575" \
                  "-0.010494, -0.023878, -0.037254, -0.063987, -0.090699, -0.17964, -0.35733");
        }
        fall_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("-0.005441, -0.018714, -0.031994, -0.058571, -0.085159, -0.17382, -0.35122" \
                  "-0.0054914, -0.018763, -0.032043, -0.058617, -0.085202, -0.17386, -0.35125" \
                  "-0.0055043, -0.018781, -0.032065, -0.058643, -0.08523, -0.17388, -0.35127" \
                  "-0.0054897, -0.018773, -0.032061, -0.058645, -0.085237, -0.1739, -0.35129" \
                  "-0.005391, -0.018692, -0.031995, -0.058601, -0.085207, -0.1739, -0.3513" \
                  "-0.0052617, -0.01858, -0.031896, -0.058523, -0.085145, -0.17386, -0.35129" \
                  "-0.0043635, -0.017744, -0.031118, -0.057845, -0.084548, -0.17345, -0.35105");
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
          values ("0.20082, 0.23478, 0.26877, 0.33689, 0.40515, 0.63327, 1.0901" \
                  "0.16091, 0.19311, 0.22578, 0.29204, 0.35919, 0.58585, 1.0421" \
                  "0.11331, 0.1497, 0.18507, 0.25169, 0.31589, 0.53878, 0.99379" \
                  "0.077218, 0.11561, 0.15171, 0.22076, 0.28836, 0.5068, 0.95922" \
                  "0.028025, 0.074398, 0.11564, 0.18903, 0.25635, 0.4744, 0.91603" \
                  "0.021904, 0.068073, 0.11009, 0.1857, 0.25449, 0.46859, 0.90346" \
                  "0.048836, 0.088582, 0.12738, 0.2028, 0.27566, 0.50313, 0.92452");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.31409, 0.37463, 0.43533, 0.55692, 0.67855, 1.0836, 1.8921" \
                  "0.32612, 0.38181, 0.43884, 0.5552, 0.67334, 1.0796, 1.8899" \
                  "0.3599, 0.40808, 0.45985, 0.5698, 0.68446, 1.0787, 1.8856" \
                  "0.41645, 0.45645, 0.49922, 0.59687, 0.70354, 1.0845, 1.8822" \
                  "0.59324, 0.61937, 0.65019, 0.72231, 0.79916, 1.1232, 1.8851" \
                  "0.80669, 0.816, 0.83032, 0.8721, 0.92803, 1.1852, 1.8981" \
                  "1.6631, 1.5961, 1.5385, 1.4578, 1.4243, 1.5191, 2.0632");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.25957, 0.3073, 0.3559, 0.45412, 0.5522, 0.87288, 1.497" \
                  "0.22127, 0.25326, 0.28865, 0.36889, 0.45932, 0.7862, 1.4266" \
                  "0.23679, 0.25526, 0.27617, 0.32659, 0.38988, 0.68443, 1.3446" \
                  "0.26011, 0.28135, 0.30183, 0.34065, 0.38255, 0.61176, 1.2747" \
                  "0.28749, 0.3143, 0.34017, 0.39011, 0.43868, 0.59774, 1.1556" \
                  "0.30939, 0.33997, 0.36941, 0.42612, 0.48115, 0.66131, 1.0942" \
                  "0.42067, 0.46034, 0.49879, 0.57273, 0.64365, 0.86863, 1.3132");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.65873, 0.77851, 0.89506, 1.1237, 1.3497, 2.0954, 3.5743" \
                  "0.38472, 0.55498, 0.71209, 0.98887, 1.2426, 2.037, 3.5563" \
                  "0.20482, 0.28309, 0.4073, 0.74907, 1.0562, 1.9251, 3.5097" \
                  "0.20629, 0.24029, 0.29369, 0.51105, 0.86073, 1.8086, 3.4404" \
                  "0.29711, 0.32811, 0.36002, 0.42652, 0.55417, 1.5931, 3.2909" \
                  "0.38772, 0.42262, 0.45879, 0.53491, 0.61648, 1.4153, 3.1957" \
                  "0.87098, 0.90956, 0.94985, 1.0362, 1.1302, 1.4939, 2.901");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.3382, 0.37598, 0.41316, 0.48626, 0.5582, 0.79354, 1.2564" \
                  "0.31632, 0.3541, 0.39127, 0.46432, 0.53623, 0.7714, 1.2339" \
                  "0.29913, 0.33757, 0.3751, 0.44855, 0.52062, 0.75591, 1.2181" \
                  "0.2872, 0.32605, 0.36409, 0.4382, 0.51063, 0.74622, 1.2081" \
                  "0.26905, 0.30903, 0.34763, 0.42229, 0.4949, 0.73071, 1.1922" \
                  "0.25234, 0.29414, 0.33407, 0.4103, 0.48367, 0.71962, 1.1802" \
                  "0.1398, 0.19049, 0.23892, 0.33, 0.41496, 0.67115, 1.1367");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.37527, 0.43522, 0.49486, 0.61368, 0.73235, 1.1294, 1.9318" \
                  "0.38297, 0.44132, 0.49986, 0.6172, 0.7349, 1.1302, 1.9313" \
                  "0.39717, 0.45344, 0.5104, 0.62539, 0.74147, 1.1333, 1.932" \
                  "0.41405, 0.46785, 0.52282, 0.63497, 0.74911, 1.1376, 1.9334" \
                  "0.46536, 0.5124, 0.56222, 0.66639, 0.77449, 1.1509, 1.938" \
                  "0.52972, 0.56985, 0.61353, 0.70784, 0.8092, 1.1711, 1.9451" \
                  "0.92322, 0.94073, 0.9636, 1.021, 1.0898, 1.3704, 2.0475");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.73049, 0.77525, 0.8195, 0.9073, 0.99487, 1.2886, 1.8858" \
                  "0.68567, 0.73061, 0.77503, 0.86311, 0.95097, 1.2454, 1.8433" \
                  "0.64853, 0.69394, 0.73882, 0.82783, 0.91647, 1.2128, 1.8126" \
                  "0.62599, 0.67141, 0.71649, 0.80627, 0.89578, 1.1947, 1.7971" \
                  "0.61836, 0.65911, 0.70066, 0.78654, 0.87495, 1.1761, 1.7832" \
                  "0.62535, 0.66492, 0.70539, 0.78961, 0.87696, 1.1719, 1.7807" \
                  "0.7141, 0.76004, 0.80453, 0.89044, 0.97383, 1.2471, 1.8184");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.275, 0.4, 0.7, 1, 2.5");
          index_2 ("0.001, 0.0025, 0.004, 0.007, 0.01, 0.02, 0.04");
          values ("0.68396, 0.78646, 0.89029, 1.101, 1.3149, 2.0424, 3.5233" \
                  "0.6817, 0.78444, 0.88848, 1.0995, 1.3137, 2.0419, 3.5232" \
                  "0.66924, 0.77348, 0.87881, 1.092, 1.3078, 2.0392, 3.5227" \
                  "0.63976, 0.74789, 0.8565, 1.0748, 1.2944, 2.0331, 3.5215" \
                  "0.57629, 0.69116, 0.80576, 1.0335, 1.26, 2.0128, 3.5158" \
                  "0.54914, 0.66177, 0.7773, 1.0089, 1.2389, 1.9997, 3.5088" \
                  "0.72456, 0.80573, 0.89066, 1.0736, 1.2769, 2.0187, 3.499");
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
      capacitance : 0.0011859;
      rise_capacitance : 0.0011856;
      fall_capacitance : 0.0011863;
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
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.16406, 0.22454, 0.28782, 0.35222, 0.46007, 0.5676, 0.99431" \
                  "0.19482, 0.25233, 0.31393, 0.37751, 0.48481, 0.59223, 1.019" \
                  "0.27832, 0.32795, 0.38282, 0.44232, 0.54663, 0.65315, 1.0797" \
                  "0.36496, 0.41837, 0.47179, 0.52628, 0.62046, 0.72272, 1.148" \
                  "0.43926, 0.49731, 0.55292, 0.60832, 0.70203, 0.79758, 1.2135" \
                  "0.6002, 0.66945, 0.73318, 0.79335, 0.88999, 0.98595, 1.3812" \
                  "0.74361, 0.8217, 0.89314, 0.95978, 1.0638, 1.1629, 1.5569");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.29704, 0.41285, 0.52808, 0.64201, 0.83052, 1.0194, 1.7945" \
                  "0.29148, 0.40531, 0.52155, 0.63669, 0.82692, 1.017, 1.7938" \
                  "0.3, 0.40273, 0.51256, 0.62463, 0.81367, 1.0051, 1.7904" \
                  "0.33355, 0.4178, 0.52026, 0.62806, 0.81156, 0.99836, 1.7774" \
                  "0.38919, 0.45846, 0.54136, 0.6412, 0.81954, 1.0021, 1.7686" \
                  "0.54307, 0.59459, 0.65955, 0.73492, 0.87614, 1.0372, 1.7692" \
                  "0.7058, 0.74563, 0.79729, 0.85957, 0.98277, 1.1229, 1.7955");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.61369, 0.69713, 0.77919, 0.86051, 0.99534, 1.1301, 1.6747" \
                  "0.55377, 0.63732, 0.71942, 0.80078, 0.93561, 1.0703, 1.6146" \
                  "0.40728, 0.49307, 0.57744, 0.66052, 0.79719, 0.93288, 1.4782" \
                  "0.30503, 0.38451, 0.46288, 0.5406, 0.6732, 0.81128, 1.3618" \
                  "0.24481, 0.32265, 0.40044, 0.47816, 0.60775, 0.73761, 1.2828" \
                  "0.14249, 0.2166, 0.28969, 0.36334, 0.4885, 0.61621, 1.1424" \
                  "0.044907, 0.12174, 0.19549, 0.26774, 0.3881, 0.51105, 1.0283");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.60005, 0.77586, 0.9554, 1.1384, 1.4522, 1.7761, 3.1215" \
                  "0.60335, 0.77867, 0.95756, 1.14, 1.4529, 1.7762, 3.1208" \
                  "0.5948, 0.77179, 0.95187, 1.1355, 1.4503, 1.7751, 3.1201" \
                  "0.54902, 0.74094, 0.92742, 1.1136, 1.43, 1.7557, 3.1094" \
                  "0.56889, 0.72789, 0.90759, 1.0997, 1.42, 1.7468, 3.1007" \
                  "0.67435, 0.82005, 0.9766, 1.1408, 1.427, 1.7488, 3.0937" \
                  "0.81447, 0.94278, 1.0868, 1.2419, 1.5174, 1.8079, 3.1022");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("-0.0066537, -0.033092, -0.059611, -0.086161, -0.13044, -0.17474, -0.35209" \
                  "-0.0066867, -0.033139, -0.059664, -0.086215, -0.13049, -0.17479, -0.35214" \
                  "-0.0066714, -0.033172, -0.059721, -0.086286, -0.13058, -0.17488, -0.35223" \
                  "-0.0066233, -0.033171, -0.059748, -0.086331, -0.13064, -0.17496, -0.35232" \
                  "-0.0065589, -0.033148, -0.05975, -0.086345, -0.13068, -0.17501, -0.35239" \
                  "-0.0063429, -0.03301, -0.059668, -0.086313, -0.1307, -0.17506, -0.35251" \
                  "-0.0060735, -0.032807, -0.059519, -0.086205, -0.13064, -0.17505, -0.35257");
        }
        fall_power (energy_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("-0.0099569, -0.036709, -0.063414, -0.090107, -0.13459, -0.17905, -0.35679" \
                  "-0.0099528, -0.036691, -0.063394, -0.090088, -0.13457, -0.17904, -0.35678" \
                  "-0.0099301, -0.036668, -0.063374, -0.090072, -0.13456, -0.17903, -0.35679" \
                  "-0.0098445, -0.036598, -0.06332, -0.090029, -0.13453, -0.17901, -0.35677" \
                  "-0.0096829, -0.036466, -0.063213, -0.08994, -0.13446, -0.17895, -0.35673" \
                  "-0.0092708, -0.036103, -0.062898, -0.08966, -0.13422, -0.17873, -0.35659" \
                  "-0.0089029, -0.035758, -0.062576, -0.089361, -0.13395, -0.17849, -0.35641");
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
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.15167, 0.22828, 0.30237, 0.37384, 0.49071, 0.60781, 1.0818" \
                  "0.096147, 0.17416, 0.24558, 0.31573, 0.43154, 0.54812, 1.0216" \
                  "-0.058714, 0.023524, 0.10277, 0.17849, 0.30136, 0.41727, 0.8875" \
                  "-0.19146, -0.092674, -0.0066279, 0.068274, 0.18497, 0.30276, 0.77868" \
                  "-0.30093, -0.17434, -0.072854, 0.0079003, 0.12369, 0.2359, 0.70604" \
                  "-0.37936, -0.27184, -0.18267, -0.10428, 0.013079, 0.12223, 0.56163" \
                  "-0.44476, -0.36958, -0.29374, -0.21956, -0.10168, 0.0098679, 0.43659");
        }
        rise_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.24776, 0.36902, 0.48978, 0.6141, 0.82484, 1.035, 1.8535" \
                  "0.27846, 0.38843, 0.50173, 0.6198, 0.82317, 1.0342, 1.8542" \
                  "0.31015, 0.4283, 0.53438, 0.64811, 0.85024, 1.0556, 1.8624" \
                  "0.41893, 0.49768, 0.59671, 0.70894, 0.89516, 1.0849, 1.8728" \
                  "0.60601, 0.64711, 0.71543, 0.80346, 0.97232, 1.1472, 1.8829" \
                  "1.0542, 1.0501, 1.0656, 1.0995, 1.1884, 1.3025, 1.932" \
                  "1.4437, 1.4081, 1.3872, 1.3791, 1.3941, 1.4462, 1.987");
        }
        cell_fall (grid_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.069824, 0.094016, 0.12251, 0.15675, 0.23097, 0.33254, 0.94566" \
                  "0.11814, 0.14069, 0.16639, 0.1972, 0.26416, 0.35732, 0.95822" \
                  "0.21306, 0.25183, 0.2861, 0.3181, 0.37087, 0.44253, 0.99122" \
                  "0.31038, 0.36087, 0.40563, 0.44747, 0.51406, 0.57905, 1.0335" \
                  "0.40118, 0.45959, 0.51165, 0.5603, 0.63764, 0.71311, 1.0908" \
                  "0.61674, 0.68693, 0.75065, 0.81011, 0.90405, 0.99532, 1.3626" \
                  "0.82503, 0.90146, 0.97193, 1.0382, 1.1425, 1.2428, 1.6432");
        }
        fall_transition (grid_7x7) {
          index_1 ("0.05, 0.15, 0.4, 0.7, 1, 1.75, 2.5");
          index_2 ("0.001, 0.004, 0.007, 0.01, 0.015, 0.02, 0.04");
          values ("0.053102, 0.10736, 0.20212, 0.38686, 0.93093, 1.4787, 3.2384" \
                  "0.064821, 0.1055, 0.18196, 0.33471, 0.85538, 1.421, 3.211" \
                  "0.13365, 0.16679, 0.20962, 0.30075, 0.70234, 1.2834, 3.1265" \
                  "0.21309, 0.25416, 0.29896, 0.35143, 0.5933, 1.137, 3.0337" \
                  "0.29153, 0.33731, 0.38788, 0.44434, 0.58419, 1.0083, 2.9577" \
                  "0.48535, 0.53698, 0.59494, 0.66011, 0.78542, 0.93941, 2.8003" \
                  "0.67613, 0.73124, 0.79222, 0.86092, 0.99339, 1.1475, 2.663");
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
      capacitance : 0.0055511;
      rise_capacitance : 0.005739;
      fall_capacitance : 0.0053632;
    }
    pin (A_N) {
      direction : input;
      capacitance : 0.0057128;
      rise_capacitance : 0.0059218;
      fall_capacitance : 0.0055038;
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
          values ("1.5786, 1.6229, 1.6929, 1.7861, 1.9374" \
                  "1.5555, 1.5998, 1.6698, 1.7629, 1.9142" \
                  "1.5406, 1.5849, 1.6549, 1.7481, 1.8994" \
                  "1.5377, 1.5819, 1.652, 1.7452, 1.8965" \
                  "1.6043, 1.6486, 1.7186, 1.8115, 1.9622");
        }
        rise_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.17045, 0.20418, 0.25926, 0.33751, 0.47725" \
                  "0.17083, 0.20458, 0.25961, 0.33771, 0.47744" \
                  "0.17086, 0.20452, 0.25951, 0.33777, 0.47746" \
                  "0.17035, 0.20414, 0.2592, 0.33737, 0.47723" \
                  "0.17131, 0.2049, 0.25973, 0.33752, 0.47676");
        }
        cell_fall (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("1.4714, 1.515, 1.5836, 1.6744, 1.8174" \
                  "1.4484, 1.4919, 1.5606, 1.6511, 1.7942" \
                  "1.434, 1.4776, 1.5464, 1.6369, 1.7801" \
                  "1.4376, 1.4813, 1.5502, 1.6409, 1.7844" \
                  "1.5554, 1.5992, 1.6681, 1.7587, 1.9017");
        }
        fall_transition (grid_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.18627, 0.21906, 0.26987, 0.33684, 0.4471" \
                  "0.18644, 0.21944, 0.27023, 0.33699, 0.44722" \
                  "0.18668, 0.21954, 0.27041, 0.33723, 0.44751" \
                  "0.18664, 0.2196, 0.27056, 0.33753, 0.44798" \
                  "0.1877, 0.22054, 0.27134, 0.33804, 0.44786");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.11461, 0.11017, 0.10366, 0.097324, 0.091361" \
                  "0.11482, 0.11033, 0.10374, 0.097354, 0.091348" \
                  "0.1153, 0.1107, 0.10399, 0.097501, 0.091428" \
                  "0.11594, 0.11113, 0.1042, 0.097578, 0.091446" \
                  "0.12343, 0.11828, 0.11093, 0.10391, 0.097304");
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.15, 0.4, 1, 2.5");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ("0.14772, 0.14501, 0.14039, 0.13517, 0.12992" \
                  "0.14825, 0.1454, 0.14067, 0.1353, 0.12999" \
                  "0.14952, 0.14642, 0.14147, 0.13595, 0.1305" \
                  "0.15205, 0.14859, 0.14327, 0.13748, 0.13185" \
                  "0.16443, 0.16044, 0.1545, 0.14814, 0.14186");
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
