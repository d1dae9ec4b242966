* acvex hand check of one dfxtp_1 input charge
* ============================================================================
* dfxtp_1_charge_hand.sp  charge drawn by one dfxtp_1 input over each ramp
* ============================================================================

* point, set by the test: the input under test is node in, the other input
* is held low; the test swaps the two in the instance line for D
.param vdd=1.8 slew=50p load=4.4f
.param ramp={slew/0.6}

* models
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* device under test, CLK under test
x1 in other 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
vin in 0 pwl(0 0 100p 0 {100p+ramp} {vdd} 1.2n {vdd} {1.2n+ramp} 0)
vother other 0 0
cq q 0 {load}
vvdd vdd 0 {vdd}

* options
.options method=gear reltol=1e-4
.temp 25

* control
.control
set num_threads=1
tran 0.1p 2.4n 0 1p
meas tran qrise integ i(vin) from=0 to=1.2n
meas tran qfall integ i(vin) from=1.2n to=2.4n
let crise = abs(qrise) / 1.8
let cfall = abs(qfall) / 1.8
echo "hand rise_capacitance = $&crise"
echo "hand fall_capacitance = $&cfall"
.endc

.end
