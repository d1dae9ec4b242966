/* ============================================================================
 * cell_ff_one_name.lib  register template whose ff group has one name
 * ============================================================================ */

cell ("sky130_fd_sc_hd__dfxtp_1") {
  pg_pin ("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; }
  pg_pin ("VNB")  { pg_type : "pwell"; }
  pg_pin ("VPB")  { pg_type : "nwell"; }
  pg_pin ("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; }
  ff ("IQ") { clocked_on : "CLK"; next_state : "D"; }
  pin ("CLK") { direction : "input"; clock : "true"; }
  pin ("D")   { direction : "input"; }
  pin ("Q")   { direction : "output"; function : "IQ"; }
}
