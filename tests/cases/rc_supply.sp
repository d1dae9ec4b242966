* acvex session test deck
* ============================================================================
* rc_supply.sp  supply divider and a temperature-dependent RC
* ============================================================================

* circuit
vvdd vdd 0 1.8
rtop vdd mid 1k
rbottom mid 0 1k
vin in 0 pulse(0 1 10p 1p 1p 10n 20n)
r1 in out 1k tc1=5e-3
c1 out 0 100f

* options
.options method=gear reltol=1e-4
.save in out mid

.end
