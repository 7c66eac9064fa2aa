library (scalar) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 3.3;
  cell (buf_x1) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.005; }
    pin (A_N) { direction : input; capacitance : 0.005; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.1"); }
        rise_transition (scalar) { values ("0.2"); }
        cell_fall (scalar) { values ("0.2"); }
        fall_transition (scalar) { values ("0.2"); }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.3"); }
        rise_transition (scalar) { values ("0.2"); }
        cell_fall (scalar) { values ("0.15"); }
        fall_transition (scalar) { values ("0.2"); }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.12"); }
        rise_transition (scalar) { values ("0.2"); }
        cell_fall (scalar) { values ("0.25"); }
        fall_transition (scalar) { values ("0.2"); }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.11"); }
        rise_transition (scalar) { values ("0.2"); }
        cell_fall (scalar) { values ("0.4"); }
        fall_transition (scalar) { values ("0.2"); }
      }
    }
  }
}
