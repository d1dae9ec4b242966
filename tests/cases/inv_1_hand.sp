* acvex hand check of one inverter point
* ============================================================================
* inv_1_hand.sp  inv_1 delays and input charge at one point, by .meas
* ============================================================================

* point, set by the test
.param vdd=1.8 slew=100p load=10f
.param ramp={slew/0.6}

* models
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* device under test
x1 a 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
va a 0 pulse(0 {vdd} 100p {ramp} {ramp} 3n 10n)
cy y 0 {load}
vvdd vdd 0 {vdd}

* options
.options method=gear reltol=1e-4
.temp 25

* control
.control
set num_threads=1
tran 0.1p 7n 0 0.5p
meas tran cell_fall trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran cell_rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran charge_rise integ i(va) from=0 to=3n
meas tran charge_fall integ i(va) from=3.05n to=7n
echo "hand cell_fall = $&cell_fall"
echo "hand cell_rise = $&cell_rise"
echo "hand charge_rise = $&charge_rise"
echo "hand charge_fall = $&charge_fall"
.endc

.end
