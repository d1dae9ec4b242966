/* ============================================================================
 * cell_garbled.lib  cell template cut off inside a pin
 * ============================================================================ */

cell ("sky130_fd_sc_hd__inv_1") {
  pg_pin ("VGND") { pg_type : "primary_ground"; }
  pin ("A") { direction : "input";
