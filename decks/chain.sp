* acvex inverter chain deck
* ============================================================================
* chain.sp  stage delay of inv_1 for the corner's k
* ============================================================================

* models
.lib "{models}" {process}
.include "{chain_netlist}"

* inverter chain
.subckt chain_stage in out vdd
xinv {chain_ports} {chain_cell}
.ends
vchain c0 0 pulse(0 0 1 50p 50p 1 2)
xc1 c0 c1 vdd chain_stage
xc2 c1 c2 vdd chain_stage
xc3 c2 c3 vdd chain_stage
xc4 c3 c4 vdd chain_stage
xc5 c4 c5 vdd chain_stage
xc6 c5 c6 vdd chain_stage
xc7 c6 c7 vdd chain_stage

* supply
vvdd vdd 0 {vdd}

* options
.options method=gear reltol=1e-4
.temp {temperature}
.save c1 c5

.end
