/* Liberty of the case: Y is three-state under EN only while S is high */
library (turn_off_allowed) {
  cell (turn_off_allowed) {
    pin (EN) { direction : input; }
    pin (S) { direction : input; }
    pin (Y) {
      direction : output;
      function : "1";
      three_state : "EN & S";
    }
  }
}
