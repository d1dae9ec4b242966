/* ============================================================================
 * cell_ff_no_clocked_on.lib  register template without clocked_on
 * ============================================================================ */

cell ("sky130_fd_sc_hd__dfxtp_1") {
  pg_pin ("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; }
  pg_pin ("VNB")  { pg_type : "pwell"; }
  pg_pin ("VPB")  { pg_type : "nwell"; }
  pg_pin ("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; }
  ff ("IQ","IQ_N") { next_state : "D"; }
  pin ("CLK") { direction : "input"; clock : "true"; }
  pin ("D")   { direction : "input"; }
  pin ("Q")   { direction : "output"; function : "IQ"; }
}
