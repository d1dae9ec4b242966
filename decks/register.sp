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
* time step near the clock and Q edges of a clock-to-output trial in
* absolute time.
{step_guard}

* supply
vvdd vdd 0 {vdd}

* options
* Trapezoidal integration: at the same outer step it moved the noise
* floor's searches a quarter to a half as far as gear did.
.options method=trap reltol=1e-4
.temp {temperature}
{saves}

.end
