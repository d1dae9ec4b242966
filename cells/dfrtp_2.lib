/* ============================================================================
 * dfrtp_2.lib  rising-edge D flip-flop with active-low clear template
 * ============================================================================ */

cell ("sky130_fd_sc_hd__dfrtp_2") {
  ff ("IQ","IQ_N") {
    clocked_on : "CLK";
    next_state : "D";
    clear : "!RESET_B";
  }
  pg_pin ("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; }
  pg_pin ("VNB")  { pg_type : "pwell"; }
  pg_pin ("VPB")  { pg_type : "nwell"; }
  pg_pin ("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; }
  pin ("CLK")     { direction : "input"; clock : "true"; }
  pin ("D")       { direction : "input"; }
  pin ("RESET_B") { direction : "input"; }
  pin ("Q") {
    direction : "output";
    function : "IQ";
  }
}
