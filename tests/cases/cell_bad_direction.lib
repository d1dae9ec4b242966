/* ============================================================================
 * cell_bad_direction.lib  cell template with an inout pin
 * ============================================================================ */

cell ("sky130_fd_sc_hd__inv_1") {
  pg_pin ("VGND") { pg_type : "primary_ground"; }
  pg_pin ("VNB")  { pg_type : "pwell"; }
  pg_pin ("VPB")  { pg_type : "nwell"; }
  pg_pin ("VPWR") { pg_type : "primary_power"; }
  pin ("A") { direction : "inout"; }
  pin ("Y") { direction : "output"; function : "(!A)"; }
}
