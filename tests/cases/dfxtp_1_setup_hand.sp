* acvex hand check of one dfxtp_1 setup trial
* ============================================================================
* dfxtp_1_setup_hand.sp  one setup trial of dfxtp_1 by .meas
* ============================================================================

* trial, set by the test: D ramps from d0 to d1, crossing offset before the
* measured clock edge at 2 ns; the first clock edge at 100 ps stores d0
.param vdd=1.8 dslew=50p cslew=50p offset=500p load=4.4f d0=0 d1=1.8
.param dramp={dslew/0.6} cramp={cslew/0.6}

* models
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* device under test
x1 clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
vclk clk 0 pwl(0 0 100p 0 {100p+cramp} {vdd} 1n {vdd} {1n+cramp} 0
+ {2n-cramp/2} 0 {2n+cramp/2} {vdd})
vd d 0 pwl(0 {d0} {2n-offset-dramp/2} {d0} {2n-offset+dramp/2} {d1})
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
meas tran qbefore find v(q) at=1.7n
meas tran qend find v(q) at=3.9n
let cq = tq - tclk
echo "hand cq = $&cq"
echo "hand qbefore = $&qbefore"
echo "hand qend = $&qend"
.endc

.end
