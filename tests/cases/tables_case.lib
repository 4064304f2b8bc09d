library (tables_case) {
  cell ("CASE_X1") {
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      timing () {
        related_pin : "B";
        cell_rise (delay_2x3) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011, 0.021");
          values ( \
            "1, 2, 4", \
            "3, 4, 6" \
          );
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011, 0.021");
          values ( \
            "10, 20, 40", \
            "30, 40, 60" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011, 0.021");
          values ( \
            "10, 20", \
            "30, 40" \
          );
        }
      }
    }
  }
}
