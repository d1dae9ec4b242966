* acvex behavioural test cells
* ============================================================================
* fake_cells.sp  inverters built from controlled sources, for job tests
* ============================================================================

* inverter: a smooth threshold at half the supply through 2 kOhm
.subckt test_inv_1 A VGND VNB VPB VPWR Y
cin A VGND 2f
bdrive n VGND v = v(VPWR,VGND) / (1 + exp(40 * (v(A,VGND) - 0.5 * v(VPWR,VGND))))
rout n Y 2k
.ends

* the same through 1 GOhm, so its output never settles in a window
.subckt test_slow_1 A VGND VNB VPB VPWR Y
cin A VGND 2f
bdrive n VGND v = v(VPWR,VGND) / (1 + exp(40 * (v(A,VGND) - 0.5 * v(VPWR,VGND))))
rout n Y 1g
.ends

* the same through 30 kOhm, so that at the first point its output settles
* just past the first window
.subckt test_late_1 A VGND VNB VPB VPWR Y
cin A VGND 2f
bdrive n VGND v = v(VPWR,VGND) / (1 + exp(40 * (v(A,VGND) - 0.5 * v(VPWR,VGND))))
rout n Y 30k
.ends

* an output held low whatever the input
.subckt test_stuck_1 A VGND VNB VPB VPWR Y
cin A VGND 2f
rout VGND Y 2k
.ends

* an inverter whose drive weakens 2000 times from 1.8 V to 0.9 V, so that
* its chain gives a synthetic corner factor of about 2000 at 0.9 V
.subckt test_supply_inv_1 A VGND VNB VPB VPWR Y
cin A VGND 2f
bdrive n VGND v = v(VPWR,VGND) / (1 + exp(40 * (v(A,VGND) - 0.5 * v(VPWR,VGND))))
bout n Y i = v(n,Y) / (13e3 * exp(7.6009 * (1.8 - v(VPWR,VGND)) / 0.9))
.ends
