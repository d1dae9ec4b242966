/* ============================================================================
 * a21oi_1.lib  AND-OR-invert template, two and one inputs
 * ============================================================================ */

cell ("sky130_fd_sc_hd__a21oi_1") {
  pg_pin ("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; }
  pg_pin ("VNB")  { pg_type : "pwell"; }
  pg_pin ("VPB")  { pg_type : "nwell"; }
  pg_pin ("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; }
  pin ("A1") { direction : "input"; }
  pin ("A2") { direction : "input"; }
  pin ("B1") { direction : "input"; }
  pin ("Y") {
    direction : "output";
    function : "(!A1&!B1) | (!A2&!B1)";
  }
}
