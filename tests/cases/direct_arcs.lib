/* Test case for the direct checks: one pad cell whose PAD has two data arcs
   told apart by `when`, one disable arc and an enable arc written twice. Each
   arc's cell_rise value is its own number so a test can tell which was found. */
library (direct_arcs) {
  delay_model : table_lookup;
  time_unit : "1ns";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  cell (sky130_fd_io__top_gpiov2) {
    pin (OE_N) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (PAD) {
      direction : inout;
      capacitance : 0.635;
      function : "OUT";
      three_state : "OE_N";
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        when : "( !OE_N & !SLOW )";
        cell_rise (scalar) {
          values ("1");
        }
      }
      timing () {
        related_pin : "OUT";
        timing_type : combinational;
        when : "!OE_N & SLOW";
        cell_rise (scalar) {
          values ("2");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_disable;
        cell_rise (scalar) {
          values ("3");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_enable;
        cell_rise (scalar) {
          values ("4");
        }
      }
      timing () {
        related_pin : "OE_N";
        timing_type : three_state_enable;
        cell_rise (scalar) {
          values ("5");
        }
      }
    }
  }
  cell (direct_no_pad) {
    pin (OUT) {
      direction : input;
      capacitance : 0.0021;
    }
  }
  cell (direct_no_capacitance) {
    pin (PAD) {
      direction : inout;
    }
  }
}
