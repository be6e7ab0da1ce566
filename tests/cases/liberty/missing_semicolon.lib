library (bad) {
  time_unit : "1ns";
  cell (X) {
    area : 1.0 area2 : 2;
  }
}
