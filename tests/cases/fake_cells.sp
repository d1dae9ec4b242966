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

* an output held low whatever the input
.subckt test_stuck_1 A VGND VNB VPB VPWR Y
cin A VGND 2f
rout VGND Y 2k
.ends
