* acvex probe deck
* ============================================================================
* probe.sp  capture of one register at a slow clock
* ============================================================================

* models
.lib "{models}" {process}
.include "{netlist}"

* device under test; held pins are tied to a rail
xdut {dut_ports} {cell}
{input_sources}
{output_load}

* supply
vvdd vdd 0 {vdd}

* options
.options method=gear reltol=1e-4
.temp {temperature}
{saves}

.end
