* acvex combinational cell deck
* ============================================================================
* cell.sp  delays, slews and input charge of one cell
* ============================================================================

* models
.lib "{models}" {process}
.include "{netlist}"

* device under test
xdut {dut_ports} {cell}
{input_sources}
{output_loads}

* ramp guard
* Its corners are breakpoints across each input ramp, which hold the time
* step there; the node drives nothing.
vramp_guard ramp_guard 0 pwl(0 0 1 0)
rramp_guard ramp_guard 0 1meg

* supply
vvdd vdd 0 {vdd}

* options
.options method=gear reltol=1e-4
.temp {temperature}
{saves}

.end
