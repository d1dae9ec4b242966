/* ========================================================================== */
/* small_library.lib  well-formed library for the reader tests                */
/* ========================================================================== */
library (small) {
  define (drive_class, cell, string) ;
  delay_model : table_lookup ;
  time_unit : "1ns"
  capacitive_load_unit (1, "pf") ;
  // load table axes
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.1") ;
    index_2 ("0.001, 0.01, 0.1") ;
  }
  wire_load ("tiny") {
    fanout_length (1, \
                   23.27) ;
  }
  cell (buf_1) {
    area : 3.75 ; /* same as the inverter */
    drive_class : "weak" ;
    bus (D[1:0]) {
      bus_type : bus2 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.0017 ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01, 0.1") ;
          values ("0.05, 0.09, 0.41", \
                  "0.07, 0.12, 0.45") ;
        }
        rise_transition (delay_2x3) {
          values ("0.02, 0.06, 0.52", \
                  "0.04, 0.08, 0.55") ;
        }
      }
    }
  }
  cell ("inv_1") {
    area : 3.75 ;
  }
}
