* acvex hand check of one dfxtp_1 hold trial
* ============================================================================
* dfxtp_1_hold_hand.sp  one hold trial of dfxtp_1 by .meas
* ============================================================================

* trial, set by the test: the first clock edge at 100 ps stores 0, D rises
* to vdd while the clock is high, and D falls to dend with its crossing
* offset after the measured clock edge's (negative: before it); dend=vdd
* keeps D high for the relaxed trial
.param vdd=1.4 dslew=2683p cslew=2683p offset=-760p load=4.40142f dend=0
.param dramp={dslew/0.6} cramp={cslew/0.6}

* clock and D timing
.param trise={100p+cramp+0.5n}
.param tfall={trise}
.param tedge={trise+max(2.5*dramp,1.5*cramp)+2n}

* measurement times, passed by .csparam because .control cannot read .param;
* Q before the edge is sampled where the measured clock ramp starts, and Q
* at the end 3 ns after the later of the clock and D ramps
.csparam vhalf={vdd/2} tbefore={tedge-cramp/2}
.csparam tafter={tedge+max(cramp/2,offset+dramp/2)+3n}
.csparam tstop={tedge+max(cramp/2,offset+dramp/2)+3.1n}

* models
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* device under test
x1 clk d 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
vclk clk 0 pwl(0 0 100p 0 {100p+cramp} {vdd} {tfall} {vdd} {tfall+cramp} 0
+ {tedge-cramp/2} 0 {tedge+cramp/2} {vdd})
vd d 0 pwl(0 0 {trise} 0 {trise+dramp} {vdd} {tedge+offset-dramp/2} {vdd}
+ {tedge+offset+dramp/2} {dend})
cq q 0 {load}
vvdd vdd 0 {vdd}

* options
.options method=gear reltol=1e-4
.temp 25

* control
* Q's first rise after the measured clock ramp starts gives the
* clock-to-output, as in the characteriser, because a late trial can rise
* and fall back
.control
set num_threads=1
tran 0.1p $&tstop 0 1p
meas tran tclk when v(clk)=$&vhalf rise=2
meas tran tq when v(q)=$&vhalf rise=1 td=$&tbefore
meas tran qbefore find v(q) at=$&tbefore
meas tran qend find v(q) at=$&tafter
let cq = tq - tclk
echo "hand cq = $&cq"
echo "hand qbefore = $&qbefore"
echo "hand qend = $&qend"
.endc

.end
