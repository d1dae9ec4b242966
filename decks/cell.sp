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
* Their corners are breakpoints across each input ramp and the switching
* after it, which hold the time step there; the nodes drive nothing.
vramp_guard1 ramp_guard1 0 pwl(0 0 1 0)
rramp_guard1 ramp_guard1 0 1meg
vramp_guard2 ramp_guard2 0 pwl(0 0 1 0)
rramp_guard2 ramp_guard2 0 1meg
vramp_guard3 ramp_guard3 0 pwl(0 0 1 0)
rramp_guard3 ramp_guard3 0 1meg
vramp_guard4 ramp_guard4 0 pwl(0 0 1 0)
rramp_guard4 ramp_guard4 0 1meg
vramp_guard5 ramp_guard5 0 pwl(0 0 1 0)
rramp_guard5 ramp_guard5 0 1meg
vramp_guard6 ramp_guard6 0 pwl(0 0 1 0)
rramp_guard6 ramp_guard6 0 1meg

* supply
vvdd vdd 0 {vdd}

* options
.options method=gear reltol=1e-4
.temp {temperature}
{saves}

.end
