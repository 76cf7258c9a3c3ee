/* Test case for the SDF writer: one pad cell whose PAD has a data, an enable and a
   disable arc. Every table gives its own value at the reference point of the tests
   (0.01 ns, 5 pF external, 6 pF total), so a swapped slot shows. The data arc's
   cell_rise differs at all four corners and is read off the grid in both axes. */
library (sdf_pad) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  operating_conditions (tt_tt_025C_1v80_3v30) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : tt_tt_025C_1v80_3v30;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.02");
    index_2 ("1, 11");
  }
  lu_table_template (disable_2) {
    variable_1 : input_net_transition;
    index_1 ("0.005, 0.02");
  }
  cell (sdf_pad) {
    pin (PAD) {
      direction : inout;
      capacitance : 1;
      function : "OUT";
      three_state : "OE_N";
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        when : "!OE_N & MODE";
        sdf_cond : "OE_N==1'b0 & MODE==1'b1";
        cell_rise (delay_2x2) {
          values ("1.0, 2.0", "1.3, 2.6");
        }
        cell_fall (delay_2x2) {
          values ("2.222, 2.222", "2.222, 2.222");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_enable;
        when : "MODE";
        sdf_cond : "MODE==1'b1";
        cell_rise (delay_2x2) {
          values ("4.444, 4.444", "4.444, 4.444");
        }
        cell_fall (delay_2x2) {
          values ("6.666, 6.666", "6.666, 6.666");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_disable;
        when : "MODE";
        sdf_cond : "MODE==1'b1";
        cell_rise (disable_2) {
          values ("3.333", "3.333");
        }
        cell_fall (disable_2) {
          values ("5.555", "5.555");
        }
      }
    }
  }
}
