library (cases) {
  cell ("reg_cell") {
    pin (Q) {
      direction : "output";
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 1.0");
          values ( \
            "0.9, 0.9", \
            "0.9, 0.9" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 1.0");
          values ( \
            "0.2, 0.1", \
            "0.4, 0.3" \
          );
        }
        rise_constraint (CONSTRAINT_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 1.0");
          values ( \
            "0.25, 0.05", \
            "0.3, 0.2" \
          );
        }
      }
    }
  }
}
