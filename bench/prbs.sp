silvar prbs: PRBS7 at 400 Mb/s through the whole receiver into the checker

.param vcm=1.2
.param vd=0.1
* stuck=1 holds the pads at -vd, a dead line for the checker
.param stuck=0
.param ui=2.5n
* The flip-flop samples tsample after each transmit edge. The pads cross
* 0.07 ns after that edge, and OUT moves 0.92 to 1.39 ns after the pads over
* the corners and resistor crossings, so tsample is close to the middle of
* that range plus half a bit. The edge falls 0.41 to 0.60 bit after OUT
* moves, and the bench prints the mean as sample_phase_ui.
.param tsample=2.5n
.param tstop=785n
.csparam tstop={tstop}
.csparam tsample={tsample}
.csparam ui={ui}

* clocks: bit n leaves at 1 ns + n ui, and is sampled tsample later
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vtxclk txclk 0 pulse(0 {vdd} 1n 100p 100p {ui/2-100p} {ui})
vrxclk rxclk 0 pulse(0 {vdd} {1n+tsample} 100p 100p {ui/2-100p} {ui})

.include $ROOT/bench/prbs_run.inc
.end
