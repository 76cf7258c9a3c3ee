/* Liberty of the case: D is constrained against the rising CLK */
library (setup_swapped) {
  cell (setup_swapped) {
    pin (CLK) { direction : input; }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
      }
    }
    pin (Q) { direction : output; }
  }
}
