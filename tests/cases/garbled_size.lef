# ============================================================================
# garbled_size.lef  macro whose SIZE has no BY
# ============================================================================

MACRO sky130_fd_sc_hd__inv_1
  CLASS CORE ;
  SIZE 1.380 2.720 ;
END sky130_fd_sc_hd__inv_1
