/* Liberty of the case: MODE is constrained against the falling HOLD_N, one direction only */
library (setup_both_directions) {
  cell (setup_both_directions) {
    pin (HOLD_N) { direction : input; }
    pin (MODE) {
      direction : input;
      timing () {
        related_pin : "HOLD_N";
        timing_type : non_seq_setup_falling;
      }
    }
    pin (Y) { direction : output; }
  }
}
