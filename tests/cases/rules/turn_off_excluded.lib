/* Liberty of the case: Y is three-state under EN only while S is low */
library (turn_off_excluded) {
  cell (turn_off_excluded) {
    pin (EN) { direction : input; }
    pin (S) { direction : input; }
    pin (Y) {
      direction : output;
      function : "1";
      three_state : "EN & !S";
    }
  }
}
