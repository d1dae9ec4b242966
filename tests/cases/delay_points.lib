/* ============================================================================
 * delay_points.lib  delay tables for the delay point check
 * ============================================================================ */

library ("delay_points_test") {
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  lu_table_template ("delay_template_3x3_1") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 1.5");
    index_2 ("0.0005, 0.001, 0.002");
  }
  lu_table_template ("swapped_template_3x3_1") {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.0005, 0.001, 0.002");
    index_2 ("0.1, 0.5, 1.5");
  }
  cell ("sky130_fd_sc_hd__o21ai_0") {
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "B1";
        when : "!A1&A2";
        cell_fall ("delay_template_3x3_1") {
          index_1 ("0.1, 0.5, 1.5");
          index_2 ("0.0005, 0.001, 0.002");
          values ("0.020, 0.030, 0.050", "0.035, 0.046, 0.068", "0.004, 0.040, 0.081");
        }
      }
      timing () {
        related_pin : "B1";
        when : "A1&A2";
        cell_fall ("delay_template_3x3_1") {
          index_1 ("0.1, 0.5, 1.5");
          index_2 ("0.0005, 0.001, 0.002");
          values ("0.120, 0.130, 0.150", "0.135, 0.146, 0.168", "0.104, 0.140, 0.181");
        }
        cell_rise ("swapped_template_3x3_1") {
          index_1 ("0.0005, 0.001, 0.002");
          index_2 ("0.1, 0.5, 1.5");
          values ("0.020, 0.030, 0.050", "0.035, 0.046, 0.068", "0.004, 0.040, 0.081");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        rise_transition ("delay_template_3x3_1") {
          index_1 ("0.1, 0.5, 1.5");
          index_2 ("0.0005, 0.001, 0.002");
          values ("0.011, 0.017, 0.029", "0.052, 0.060, 0.074", "0.151, 0.163, 0.182");
        }
      }
    }
  }
}
