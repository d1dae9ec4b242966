/* ============================================================================
 * cell_ff_bad_clock.lib  register template with a clock flag of maybe
 * ============================================================================ */

cell ("sky130_fd_sc_hd__dfxtp_1") {
  pg_pin ("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; }
  pg_pin ("VNB")  { pg_type : "pwell"; }
  pg_pin ("VPB")  { pg_type : "nwell"; }
  pg_pin ("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; }
  ff ("IQ","IQ_N") { clocked_on : "CLK"; next_state : "D"; }
  pin ("CLK") { direction : "input"; clock : "maybe"; }
  pin ("D")   { direction : "input"; }
  pin ("Q")   { direction : "output"; function : "IQ"; }
}
