library (unbalanced_open) {
  time_unit : "1ns";
  cell (inv) {
    area : 1;
    pin (A) {
      direction : input;
    }
  }
