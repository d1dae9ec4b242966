/* ============================================================================
 * maj3_1.lib  three-input majority template
 * ============================================================================ */

cell ("sky130_fd_sc_hd__maj3_1") {
  pg_pin ("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; }
  pg_pin ("VNB")  { pg_type : "pwell"; }
  pg_pin ("VPB")  { pg_type : "nwell"; }
  pg_pin ("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; }
  pin ("A")  { direction : "input"; }
  pin ("B")  { direction : "input"; }
  pin ("C")  { direction : "input"; }
  pin ("X") {
    direction : "output";
    function : "(A&B) | (A&C) | (B&C)";
  }
}
