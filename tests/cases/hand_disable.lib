/* Test case for the hand disable check: a cut-down written library with one
   three_state_disable arc of OE_N on PAD. The values at index_1 0.01 are the
   hand deck's results rounded to 1 ps, the others are test values, and all
   twelve differ. */
library (hand_disable_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_operating_conditions : tt_tt_025C_1v80_3v30;
  lu_table_template (vetrace_delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.75, 1.5");
    index_2 ("0.64468, 0.9");
  }
  lu_table_template (vetrace_disable_3) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.75, 1.5");
  }
  cell (sky130_fd_io__top_gpiov2) {
    pin (PAD) {
      direction : inout;
      function : "OUT";
      three_state : "OE_N";
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        cell_rise (vetrace_delay_3x2) {
          values ("1.787, 1.902", "1.971, 2.085", "2.038, 2.154");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_disable;
        cell_rise (vetrace_disable_3) {
          index_1 ("0.01, 0.75, 1.5");
          values ("1.487, 1.612, 1.734");
        }
        rise_transition (vetrace_disable_3) {
          index_1 ("0.01, 0.75, 1.5");
          values ("0.991, 0.993, 0.996");
        }
        cell_fall (vetrace_disable_3) {
          index_1 ("0.01, 0.75, 1.5");
          values ("1.255, 1.381, 1.502");
        }
        fall_transition (vetrace_disable_3) {
          index_1 ("0.01, 0.75, 1.5");
          values ("0.904, 0.907, 0.911");
        }
      }
    }
  }
}
