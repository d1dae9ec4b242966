* acvex session test deck
* ============================================================================
* bad_subckt.sp  instance of a subckt that is never defined
* ============================================================================

* circuit
vin in 0 1
x1 in out 0 no_such_cell

.end
