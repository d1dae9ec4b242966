/* ============================================================================
 * garbled_table.lib  delay tables with bad words and a missing values
 * ============================================================================ */

library (garbled_table) {
  cell_rise (acvex_delay) {
    index_1 ("0.01, 0.02");
    index_2 ("0.001, 0.0x2");
    values ("0.1, 0.2", "0.3, 0.4");
  }
  cell_fall (acvex_delay) {
    index_1 ("0.01, 0.02");
    index_2 ("0.001, 0.002");
  }
  rise_transition (acvex_delay) {
    index_1 ("0.01, 0.02");
    index_2 ("0.001, 0.002");
    values ("0.1, 0.2, 0.3", "0.3, 0.4");
  }
  fall_transition (acvex_delay) {
    index_1 ("0.01, 0.02");
    index_2 ("0.001, 0.002");
    values ("0.1, 0.2", \
            "0.3, 0.4");
  }
  rise_power (acvex_delay) {
    index_1 ("0.01, 0.02");
    index_2 ("0.001, 0.002");
    values ("0.1, nan", "0.3, 0.4");
  }
}
