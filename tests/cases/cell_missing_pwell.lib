/* ============================================================================
 * cell_missing_pwell.lib  cell template without its pwell pin
 * ============================================================================ */

cell ("sky130_fd_sc_hd__inv_1") {
  pg_pin ("VGND") { pg_type : "primary_ground"; }
  pg_pin ("VPB")  { pg_type : "nwell"; }
  pg_pin ("VPWR") { pg_type : "primary_power"; }
  pin ("A") { direction : "input"; }
  pin ("Y") { direction : "output"; function : "(!A)"; }
}
