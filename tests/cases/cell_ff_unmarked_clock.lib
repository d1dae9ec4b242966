/* ============================================================================
 * cell_ff_unmarked_clock.lib  register clocked on an input not marked clock
 * ============================================================================ */

cell ("sky130_fd_sc_hd__dfxtp_1") {
  pg_pin ("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; }
  pg_pin ("VNB")  { pg_type : "pwell"; }
  pg_pin ("VPB")  { pg_type : "nwell"; }
  pg_pin ("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; }
  ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; }
  pin ("CLK") { direction : "input"; }
  pin ("D")   { direction : "input"; }
  pin ("Q")   { direction : "output"; function : "IQ"; }
}
