/* ========================================================================== */
/* garbled_missing_brace.lib  library group never closed                      */
/* ========================================================================== */
library (garbled) {
  time_unit : "1ns" ;
  cell (inv_1) {
    area : 3.75 ;
    pin (A) {
      direction : input ;
    }
  }
  cell (buf_1) {
    area : 3.75 ;
  }
