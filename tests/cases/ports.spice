* ============================================================================
* ports.spice  subckts for the port reader
* ============================================================================

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt empty_ports
.ends
