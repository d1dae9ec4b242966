# ============================================================================
# fake_cells.lef  sizes of the behavioural test cells
# ============================================================================
VERSION 5.7 ;
MACRO test_inv_1
  SIZE 1.380 BY 2.720 ;
END test_inv_1
MACRO test_slow_1
  SIZE 1.380 BY 2.720 ;
END test_slow_1
MACRO test_late_1
  SIZE 1.380 BY 2.720 ;
END test_late_1
MACRO test_stuck_1
  SIZE 1.380 BY 2.720 ;
END test_stuck_1
END LIBRARY
