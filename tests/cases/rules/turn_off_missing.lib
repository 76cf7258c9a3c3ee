/* Liberty of the case: Y is three-state under EN */
library (turn_off_missing) {
  cell (turn_off_missing) {
    pin (A) { direction : input; }
    pin (EN) { direction : input; }
    pin (Y) {
      direction : output;
      function : "A";
      three_state : "EN";
    }
  }
}
