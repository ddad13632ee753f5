library (bad_continuation) {
  cell (inv) {
    area : 1;
    index_1 ( \ "0.1, 0.2");
  }
}
