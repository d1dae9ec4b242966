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

* supply
vvdd vdd 0 {vdd}

* options
.options method=gear reltol=1e-4
.temp {temperature}
{saves}

.end
