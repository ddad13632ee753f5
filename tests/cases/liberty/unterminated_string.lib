library (unterminated_string) {
  cell (inv) {
    pin (Y) {
      function : "!(A);
      direction : output;
    }
  }
}
