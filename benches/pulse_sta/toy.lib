/* ------------------------------------------------------------------
   toy.lib    Made-up figures of a pulsed column for OpenSTA
   ------------------------------------------------------------------ */
library (toy) {
  delay_model : table_lookup;
  time_unit : "1ns"; voltage_unit : "1V"; current_unit : "1mA"; capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm"; leakage_power_unit : "1nW";
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80;
  nom_voltage : 1.8; nom_temperature : 25; nom_process : 1;
  cell (gen) {
    area : 10;
    pin (CLK) { direction : input; clock : true; capacitance : 0.002; }
    pin (P) { direction : output; pulse_clock : rise_triggered_high_pulse;
      timing () { related_pin : "CLK"; timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.10"); } rise_transition (scalar) { values ("0.05"); }
        cell_fall (scalar) { values ("0.30"); } fall_transition (scalar) { values ("0.05"); } } }
    pin (PB) { direction : output; pulse_clock : rise_triggered_low_pulse;
      timing () { related_pin : "CLK"; timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.31"); } rise_transition (scalar) { values ("0.05"); }
        cell_fall (scalar) { values ("0.11"); } fall_transition (scalar) { values ("0.05"); } } }
  }
  cell (lat) {
    area : 4;
    latch (IQ, IQN) { enable : "P"; data_in : "D"; }
    pin (D) { direction : input; capacitance : 0.001;
      timing () { related_pin : "P"; timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.05"); } fall_constraint (scalar) { values ("0.05"); } }
      timing () { related_pin : "P"; timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.04"); } fall_constraint (scalar) { values ("0.04"); } } }
    pin (P) { direction : input; clock : true; capacitance : 0.001;
      min_pulse_width_high : 0.08; }
    pin (PB) { direction : input; clock : true; capacitance : 0.001; }
    pin (Q) { direction : output; function : "IQ";
      timing () { related_pin : "D"; timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.07"); } rise_transition (scalar) { values ("0.03"); }
        cell_fall (scalar) { values ("0.07"); } fall_transition (scalar) { values ("0.03"); } }
      timing () { related_pin : "P"; timing_type : rising_edge;
        cell_rise (scalar) { values ("0.08"); } rise_transition (scalar) { values ("0.03"); }
        cell_fall (scalar) { values ("0.08"); } fall_transition (scalar) { values ("0.03"); } } }
  }
  cell (dly) {
    area : 2;
    pin (A) { direction : input; capacitance : 0.001; }
    pin (X) { direction : output; function : "A";
      timing () { related_pin : "A"; timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.01"); } rise_transition (scalar) { values ("0.03"); }
        cell_fall (scalar) { values ("0.01"); } fall_transition (scalar) { values ("0.03"); } } }
  }
}
