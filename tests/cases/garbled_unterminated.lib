/* ========================================================================== */
/* garbled_unterminated.lib  string left open in a pin                        */
/* ========================================================================== */
library (garbled) {
  time_unit : "1ns" ;
  cell (inv_1) {
    area : 3.75 ;
    pin (A) {
      direction : "input ;
      capacitance : 0.0017 ;
    }
  }
}
