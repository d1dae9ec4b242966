/* ============================================================================
 * offgrid_register.lib  register constraint tables for the off-grid check
 * ============================================================================ */

library ("offgrid_test") {
  time_unit : "1ns";
  lu_table_template ("pulse_template_3_1") {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.05, 0.15");
  }
  lu_table_template ("constraint_template_3x3_1") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.005, 0.02, 0.1");
    index_2 ("0.02, 0.05, 0.15");
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    pin ("CLK") {
      direction : "input";
      clock : "true";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("pulse_template_3_1") {
          index_1 ("0.02, 0.05, 0.15");
          values ("0.101, 0.112, 0.143");
        }
        fall_constraint ("pulse_template_3_1") {
          index_1 ("0.02, 0.05, 0.15");
          values ("0.131, 0.137, 0.162");
        }
      }
    }
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_template_3x3_1") {
          index_1 ("0.005, 0.02, 0.1");
          index_2 ("0.02, 0.05, 0.15");
          values ("0.021, 0.024, 0.033", \
                  "0.028, 0.030, 0.041", \
                  "0.061, 0.066, 0.079");
        }
        fall_constraint ("constraint_template_3x3_1") {
          index_1 ("0.005, 0.02, 0.1");
          index_2 ("0.02, 0.05, 0.15");
          values ("0.066, 0.070, 0.083", \
                  "0.081, 0.086, 0.097", \
                  "0.152, 0.158, 0.171");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_template_3x3_1") {
          index_1 ("0.005, 0.02, 0.1");
          index_2 ("0.02, 0.05, 0.15");
          values ("-0.031, -0.028, -0.019", \
                  "-0.036, -0.033, -0.025", \
                  "-0.052, -0.049, -0.041");
        }
        fall_constraint ("constraint_template_3x3_1") {
          index_1 ("0.005, 0.02, 0.1");
          index_2 ("0.02, 0.05, 0.15");
          values ("-0.047, -0.045, -0.038", \
                  "-0.050, -0.048, -0.042", \
                  "-0.071, -0.069, -0.060");
        }
      }
    }
  }
}
