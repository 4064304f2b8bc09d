library (power_case) {
  cell ("CASE_X1") {
    pin (Y) {
      direction : "output";
      internal_power () {
        related_pin : "A";
        when : "B & (C | D)";
        rise_power (energy_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011");
          values ( \
            "1, 2", \
            "3, 4" \
          );
        }
        fall_power (energy_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011");
          values ( \
            "5, 6", \
            "7, 8" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B & !(C | D)";
        rise_power (energy_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011");
          values ( \
            "10, 20", \
            "30, 40" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011");
          values ( \
            "1, 2, 3", \
            "3, 4, 5" \
          );
        }
      }
    }
  }
}
