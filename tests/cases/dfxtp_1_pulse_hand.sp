* acvex hand check of one dfxtp_1 clock pulse
* ============================================================================
* dfxtp_1_pulse_hand.sp  one pulse-width trial of dfxtp_1 by .meas
* ============================================================================

* trial, set by the test: the first clock edge at 100 ps stores d0, D moves
* to d1 at 300 ps while the clock is high, and the clock line below, which
* the test replaces, holds the pulse under test with its second rising edge
* at 2 ns
.param vdd=1.8 load=4.4f d0=0 d1=1.8

* models
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* device under test
x1 clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
vclk clk 0 pwl(0 0 1 0)
vd d 0 pwl(0 {d0} 300p {d0} 310p {d1})
cq q 0 {load}
vvdd vdd 0 {vdd}

* options
.options method=gear reltol=1e-4
.temp 25

* control
.control
set num_threads=1
tran 0.1p 4n 0 1p
meas tran tclk when v(clk)=0.9 rise=2
meas tran tq when v(q)=0.9 cross=LAST
meas tran qbefore find v(q) at=1.9n
meas tran qend find v(q) at=3.9n
let cq = tq - tclk
echo "hand cq = $&cq"
echo "hand qbefore = $&qbefore"
echo "hand qend = $&qend"
.endc

.end
