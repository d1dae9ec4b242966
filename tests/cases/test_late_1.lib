/* ============================================================================
 * test_late_1.lib  behavioural test cell
 * ============================================================================ */

cell ("test_late_1") {
  pg_pin ("VGND") { pg_type : "primary_ground"; related_bias_pin : "VNB"; }
  pg_pin ("VNB")  { pg_type : "pwell"; }
  pg_pin ("VPB")  { pg_type : "nwell"; }
  pg_pin ("VPWR") { pg_type : "primary_power"; related_bias_pin : "VPB"; }
  pin ("A") { direction : "input"; }
  pin ("Y") {
    direction : "output";
    function : "(!A)";
  }
}
