* acvex hand check of one xor2_1 edge
* ============================================================================
* xor2_1_hand.sp  one xor2_1 edge from its operating point, by .meas
* ============================================================================

* point, set by the test: input ramp from in0 to in1, other input at side
.param vdd=1.8 slew=100p load=10f in0=0 in1=1.8 side=1.8
.param ramp={slew/0.6}

* models
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* device under test, A switching
x1 in side 0 0 vdd vdd x sky130_fd_sc_hd__xor2_1
vin in 0 pulse({in0} {in1} 100p {ramp} {ramp} 1 2)
vside side 0 {side}
cx x 0 {load}
vvdd vdd 0 {vdd}

* options
.options method=gear reltol=1e-4
.temp 25

* control
.control
set num_threads=1
tran 0.02p 4n 0 0.2p
meas tran delay trig v(in) val=0.9 cross=1 targ v(x) val=0.9 cross=1
meas tran start find v(x) at=0
echo "hand delay = $&delay"
echo "hand start = $&start"
.endc

.end
