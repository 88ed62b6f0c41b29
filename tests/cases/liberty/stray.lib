library (broken) {
  time_unit : "1ns";
  cell (buf) {
    area : 10.886;
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template) {
          index_1 ("0.015, 0.04");
          index_2 ("0.001, 0.003");
          values ( \
            "0.05, 0.07", \ x
            "0.06, 0.08" \
          );
        }
      }
    }
  }
}
