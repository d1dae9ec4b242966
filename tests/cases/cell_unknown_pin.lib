/* ============================================================================
 * cell_unknown_pin.lib  cell template whose function names no input
 * ============================================================================ */

cell ("sky130_fd_sc_hd__nand2_1") {
  pg_pin ("VGND") { pg_type : "primary_ground"; }
  pg_pin ("VNB")  { pg_type : "pwell"; }
  pg_pin ("VPB")  { pg_type : "nwell"; }
  pg_pin ("VPWR") { pg_type : "primary_power"; }
  pin ("A") { direction : "input"; }
  pin ("Y") { direction : "output"; function : "(!(A&B))"; }
}
