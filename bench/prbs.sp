silvar prbs: PRBS7 at 400 Mb/s through the whole receiver into the checker

.param vcm=1.2
.param vd=0.1
* stuck=1 holds the pads at -vd, a dead line for the checker
.param stuck=0
.param ui=2.5n
* The flip-flop samples tsample after each transmit edge. The pads cross
* 0.07 ns after that edge, and OUT moves 0.93 to 1.40 ns after the pads over
* the corners and resistor crossings, so tsample is close to the middle of
* that range plus half a bit. The edge falls 0.40 to 0.60 bit after OUT
* moves, and the bench prints the mean as sample_phase_ui.
.param tsample=2.5n
* idle_time holds the pads at zero differential, driver on, before the
* first bit, so the fail-safe has asserted when the pattern starts
.param idle_time=0
* Largest time step, 1/50 of a bit. Edges are set by breakpoints and the
* truncation-error control; from 10 ps to 50 ps the errors and lock did not
* change and the delay moved by under 1 ps, while the run took a quarter of
* the time.
.param tmax=50p
.param tstop={785n+idle_time}
.csparam tstop={tstop}
.csparam tsample={tsample}
.csparam ui={ui}

* clocks: bit n leaves at 1 ns + idle_time + n ui, and is sampled tsample later
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vtxclk txclk 0 pulse(0 {vdd} {1n+idle_time} 100p 100p {ui/2-100p} {ui})
vrxclk rxclk 0 pulse(0 {vdd} {1n+idle_time+tsample} 100p 100p {ui/2-100p} {ui})

.include $ROOT/bench/prbs_run.inc
.end
