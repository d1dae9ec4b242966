* acvex hand check of one o21ai_0 B1 edge
* ============================================================================
* o21ai_0_hand.sp  o21ai_0 B1 rising, Y falling, by .meas
* ============================================================================

* point, set by the test
.param vdd=1.8 slew=1238.9p load=1.09f
.param ramp={slew/0.6}

* models
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* device under test, B1 rising with A1 and A2 high
x1 a1 a2 b1 0 0 vdd vdd y sky130_fd_sc_hd__o21ai_0
vb1 b1 0 pulse(0 {vdd} 100p {ramp} {ramp} 1 2)
va1 a1 0 {vdd}
va2 a2 0 {vdd}
cy y 0 {load}
vvdd vdd 0 {vdd}

* options
.options method=gear reltol=1e-4
.temp 25

* control
.control
set num_threads=1
tran 0.02p 5n 0 0.2p
meas tran cell_fall trig v(b1) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran start find v(y) at=0
meas tran end find v(y) at=5n
echo "hand cell_fall = $&cell_fall"
echo "hand start = $&start"
echo "hand end = $&end"
.endc

.end
