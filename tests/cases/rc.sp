* acvex session test deck
* ============================================================================
* rc.sp  RC step response for the session tests
* ============================================================================

* circuit
vin in 0 pulse(0 1 10p 1p 1p 10n 20n)
r1 in out 1k
c1 out 0 100f

* options
.options method=gear reltol=1e-4
.save in out

.end
