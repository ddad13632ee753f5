library (unbalanced_close) {
  cell (inv) {
    area : 1;
    pin (A) {
      direction : input;
    }
    }
  }
  cell (buf) {
    area : 2;
  }
}
