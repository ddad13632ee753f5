library (unterminated_comment) {
  cell (inv) {
    area : 1;
  }
  /* this comment is never closed
  cell (buf) {
    area : 2;
  }
}
