* acvex register deck
* ============================================================================
* register.sp  clock-to-output, constraints and pulse widths of one register
* ============================================================================

* models
.lib "{models}" {process}
.include "{netlist}"

* device under test
xdut {dut_ports} {cell}
{input_sources}
{output_loads}

* state source
* Sets the register's storage node during the operating point and lets go
* before the first edge, in place of a preconditioning clock cycle.
{state_source}

* step guard
* Isolated PWL sources whose corners are breakpoints only; they bound the
* time step near the clock and data edges in absolute time.
{step_guard}

* supply
vvdd vdd 0 {vdd}

* options
.options method=gear reltol=1e-4
.temp {temperature}
{saves}

.end
