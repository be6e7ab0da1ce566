library (bad) {
  cell (X) {
    area : 1.0;
