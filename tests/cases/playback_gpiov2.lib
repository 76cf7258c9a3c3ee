/* Test case for the playback: a cut-down measured library of the gpiov2 pad with
   the data, enable and disable arcs of PAD in the modes DM=110 SLOW=0 and
   DM=110 SLOW=1. At input transition 0.01 ns each table is flat in load, so
   the value at the SDF reference point is the first row's; every such value is
   its own number and lies off the 1 ps grid. */
library (playback_gpiov2) {
  delay_model : table_lookup;
  time_unit : "1ns";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  lu_table_template (vetrace_delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.75");
    index_2 ("5, 10");
  }
  lu_table_template (vetrace_transition_2) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.75");
  }
  cell (sky130_fd_io__top_gpiov2) {
    pin (PAD) {
      direction : inout;
      capacitance : 0.634681;
      function : "OUT";
      three_state : "OE_N";
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!OE_N & DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H & HLD_H_N & ENABLE_VDDA_H & !ENABLE_INP_H & !ENABLE_VSWITCH_H & ENABLE_VDDIO & !INP_DIS & !HLD_OVR & !IB_MODE_SEL & !VTRIP_SEL & !ANALOG_EN & !ANALOG_POL & !ANALOG_SEL";
        cell_rise (vetrace_delay_2x2) {
          values ("1.1112, 1.1112", "1.6112, 2.0112");
        }
        cell_fall (vetrace_delay_2x2) {
          values ("2.2218, 2.2218", "2.7218, 3.1218");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        when : "DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H & HLD_H_N & ENABLE_VDDA_H & !ENABLE_INP_H & !ENABLE_VSWITCH_H & ENABLE_VDDIO & !INP_DIS & !HLD_OVR & !IB_MODE_SEL & !VTRIP_SEL & !ANALOG_EN & !ANALOG_POL & !ANALOG_SEL";
        cell_rise (vetrace_delay_2x2) {
          values ("4.4441, 4.4441", "4.9441, 5.3441");
        }
        cell_fall (vetrace_delay_2x2) {
          values ("6.6662, 6.6662", "7.1662, 7.5662");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        when : "DM[2] & DM[1] & !DM[0] & !SLOW & ENABLE_H & HLD_H_N & ENABLE_VDDA_H & !ENABLE_INP_H & !ENABLE_VSWITCH_H & ENABLE_VDDIO & !INP_DIS & !HLD_OVR & !IB_MODE_SEL & !VTRIP_SEL & !ANALOG_EN & !ANALOG_POL & !ANALOG_SEL";
        cell_rise (vetrace_transition_2) {
          values ("3.3329, 3.5329");
        }
        cell_fall (vetrace_transition_2) {
          values ("5.5553, 5.7553");
        }
      }
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!OE_N & DM[2] & DM[1] & !DM[0] & SLOW & ENABLE_H & HLD_H_N & ENABLE_VDDA_H & !ENABLE_INP_H & !ENABLE_VSWITCH_H & ENABLE_VDDIO & !INP_DIS & !HLD_OVR & !IB_MODE_SEL & !VTRIP_SEL & !ANALOG_EN & !ANALOG_POL & !ANALOG_SEL";
        cell_rise (vetrace_delay_2x2) {
          values ("1.2341, 1.2341", "1.7341, 2.1341");
        }
        cell_fall (vetrace_delay_2x2) {
          values ("2.3449, 2.3449", "2.8449, 3.2449");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        when : "DM[2] & DM[1] & !DM[0] & SLOW & ENABLE_H & HLD_H_N & ENABLE_VDDA_H & !ENABLE_INP_H & !ENABLE_VSWITCH_H & ENABLE_VDDIO & !INP_DIS & !HLD_OVR & !IB_MODE_SEL & !VTRIP_SEL & !ANALOG_EN & !ANALOG_POL & !ANALOG_SEL";
        cell_rise (vetrace_delay_2x2) {
          values ("4.5672, 4.5672", "5.0672, 5.4672");
        }
        cell_fall (vetrace_delay_2x2) {
          values ("6.7886, 6.7886", "7.2886, 7.6886");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        when : "DM[2] & DM[1] & !DM[0] & SLOW & ENABLE_H & HLD_H_N & ENABLE_VDDA_H & !ENABLE_INP_H & !ENABLE_VSWITCH_H & ENABLE_VDDIO & !INP_DIS & !HLD_OVR & !IB_MODE_SEL & !VTRIP_SEL & !ANALOG_EN & !ANALOG_POL & !ANALOG_SEL";
        cell_rise (vetrace_transition_2) {
          values ("3.4561, 3.6561");
        }
        cell_fall (vetrace_transition_2) {
          values ("5.6779, 5.8779");
        }
      }
    }
  }
}
