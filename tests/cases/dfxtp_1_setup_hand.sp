* acvex hand check of one dfxtp_1 setup trial
* ============================================================================
* dfxtp_1_setup_hand.sp  one setup trial of dfxtp_1 by .meas
* ============================================================================

* trial, set by the test: D ramps from d0 to d1, crossing offset before the
* measured clock edge; the first clock edge at 100 ps stores d0
.param vdd=1.8 dslew=50p cslew=50p offset=500p load=4.4f d0=0 d1=1.8
.param dramp={dslew/0.6} cramp={cslew/0.6}

* clock timing: the first pulse starts to fall at tfall and the measured edge
* crosses 50 % at tedge; a slow clock needs both later to keep its ramps apart
.param tfall=1n tedge=2n

* measurement times, passed by .csparam because .control cannot read .param;
* Q before the edge is sampled 300 ps ahead of it, or at its ramp start if
* that comes earlier
.csparam tstop={tedge+2n} tbefore={min(tedge-0.3n,tedge-cramp/2)} tafter={tedge+1.9n}

* models
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* device under test
x1 clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
vclk clk 0 pwl(0 0 100p 0 {100p+cramp} {vdd} {tfall} {vdd} {tfall+cramp} 0
+ {tedge-cramp/2} 0 {tedge+cramp/2} {vdd})
vd d 0 pwl(0 {d0} {tedge-offset-dramp/2} {d0} {tedge-offset+dramp/2} {d1})
cq q 0 {load}
vvdd vdd 0 {vdd}

* options
.options method=gear reltol=1e-4
.temp 25

* control
.control
set num_threads=1
tran 0.1p $&tstop 0 1p
meas tran tclk when v(clk)=0.9 rise=2
meas tran tq when v(q)=0.9 cross=LAST
meas tran qbefore find v(q) at=$&tbefore
meas tran qend find v(q) at=$&tafter
let cq = tq - tclk
echo "hand cq = $&cq"
echo "hand qbefore = $&qbefore"
echo "hand qend = $&qend"
.endc

.end
