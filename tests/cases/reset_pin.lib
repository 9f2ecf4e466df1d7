library (nokit_reset) {
  time_unit : "1ns";
  lu_table_template (CONSTRAINT_2x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.3");
    index_2 ("0.1, 0.2, 0.4");
  }
  lu_table_template (mpw_CONSTRAINT_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.1, 0.2, 0.4");
  }
  cell (flop_a) {
    pin (CLK) {
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.1, 0.2, 0.4");
          values ( \
            "9.0, 9.0, 9.0" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_2x3) {
          index_1 ("0.1, 0.3");
          index_2 ("0.1, 0.2, 0.4");
          values ( \
            "0.10, 0.08, 0.04", \
            "0.30, 0.28, 0.24" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_2x3) {
          index_1 ("0.1, 0.3");
          index_2 ("0.1, 0.2, 0.4");
          values ( \
            "-0.10, -0.06, 0.02", \
            "-0.30, -0.26, -0.18" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.1, 0.2, 0.4");
          values ( \
            "0.15, 0.25, 0.65" \
          );
        }
      }
    }
  }
  cell (flop_b) {
    pin (RESET_B) {
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_3) {
          index_1 ("0.1, 0.2, 0.4");
          values ( \
            "5.0, 5.0, 5.0" \
          );
        }
      }
    }
  }
}
