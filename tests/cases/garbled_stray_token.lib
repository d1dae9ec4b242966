/* ========================================================================== */
/* garbled_stray_token.lib  attribute without its colon                       */
/* ========================================================================== */
library (garbled) {
  time_unit : "1ns" ;
  cell (inv_1) {
    area : 3.75 ;
    pin (A) {
      direction input ;
    }
  }
}
