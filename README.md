# Silvar

Silvar is an LVDS receiver hard macro for a SKY130 image sensor. It terminates the line on chip, amplifies the differential input in a telescopic cascode preamplifier with common-mode feedback, and decides the bit in a continuous-time comparator with internal hysteresis, so that 400 Mb/s from 100 mV is received with no trim over 1.62 to 1.98 V, -20 to 85 C and 1.05 to 1.35 V of input common mode. Two test pins force the output through the preamplifier, and a PRBS7 checker counts errors for built-in test.

```
 PAD_P --+---------------+      +----------------+
         | silvar_term   +----->| silvar_preamp  |==OUTP/OUTN==> silvar_comp --> silvar_buf --> OUT --> checker
         | 2 x 53.6 ohm  |      | telescopic     |<--VCMFB-- silvar_cmfb (divider, error pair, lag network)
 PAD_N --+------+--------+      +----------------+                ^ OUTP/OUTN
                |VCT                 ^ TESTP, TESTN steer a load slice between the outputs
                +--> silvar_bias <-- IREF 10 uA: VBN VBP VCASN (follows VCT) VCASP VCMREF (0.625 VDD)
```

Every block is a hand-written SPICE subcircuit on the kit's 1.8 V devices in `spice/`, joined in `spice/silvar_rx.spice`. The checker is `rtl/prbs7_checker.sv`.

## Results

All figures are from one whole `signoff run signoff/silvar.toml` on the schematic (no layout is drawn yet), with estimated wire capacitors. The worst corner is the worst of the five corners at both input common modes; mismatch rows take 30 fixed-seed samples at tt.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| PRBS7 errors, 254 bits at 400 Mb/s, tt alone | 0 | 0 | 0 | met |
| PRBS7 lock, tt alone | 1 | 1 | 1 | met |
| PRBS7 errors at every corner | 0 | 0 | 0 (all corners) | met on the schematic, extracted pending |
| PRBS7 lock at every corner | 1 | 1 | 1 (all corners) | met on the schematic, extracted pending |
| Hysteresis | 15 to 45 mV | 27.4 mV | 17.8 mV (ff_hot), 29.6 mV (ss_hot) | met on the schematic, extracted pending |
| Offset sigma, 30 samples | 4 mV | 2.33 mV | 2.33 mV (tt, 1.05 V) | met on the schematic, extracted pending |
| Delay, rising | 1.5 ns | 0.83 ns | 0.99 ns (ss_hot) | met on the schematic, extracted pending |
| Delay, falling | 1.5 ns | 0.88 ns | 1.06 ns (ss_hot) | met on the schematic, extracted pending |
| Duty-cycle distortion | 250 ps | 81 ps | 166 ps (ss_cold) | met on the schematic, extracted pending |
| Test mode, forced high, 30 samples | 1 | 1 | 1 | met |
| Test mode, forced low, 30 samples | 1 | 1 | 1 | met |
| Supply current at 400 Mb/s, checker excluded | 1.6 mA | 0.580 mA | (tt only) | met |
| Preamplifier headroom at the operating point | 0 mV | 72.6 mV | 53.2 mV (ss_cold, 1.35 V) | met |
| CMFB phase margin | 45 deg | 59.1 deg | 53.8 deg (ff_cold) | met |
| Start-up, settling after the supply ramp | 1000 ns | 0 ns | 0 ns | met |
| Model delay against transistors | 15 % | | | pending: no model yet |
| Checker bench, reset test, setup and hold slack, routing | 0 | | | pending: not built yet |
| Input noise (stretch, estimate from .noise of the preamplifier at the comparator's input; the comparator's own noise is not included) | 0.5 mV | 0.34 mV | 0.43 mV (ff_hot) | met |
| PRBS7 errors and lock at 800 Mb/s (stretch) | 0, 1 | 0, 1 | (tt only) | met |

The project adds five rows of its own, judged in the same run:

| Row | Limit | tt | Range over corners | Status |
|---|---|---|---|---|
| Trip midpoint shift with TESTP | 40 to 80 mV | 60.9 mV | 52.0 to 68.1 mV | met |
| Trip midpoint shift with TESTN | 40 to 80 mV | 60.9 mV | 51.9 to 68.1 mV | met |
| Output common-mode move in a test state | 50 mV | 2.9 mV | 4.9 mV (ff_hot) | met |
| The same, 30 samples at tt | 50 mV | | 5.1 mV | met |
| Termination, differential | 90 to 125 ohm | 107.2 ohm | 90.8 (ff_cold) to 124.4 ohm (ss_hot) | met |

The supply current is 0.580 mA against the plan's 0.7 mA budget. The comparator's output stage draws current only while OUT is low, so the figure depends on the data. The rows that are not met, and every part of the specification not built yet, are listed in `signoff/pending`, which CI prints.

## Set-up

Two commands do all the set-up on a fresh machine:

```
make typ     # the whole receiver at tt receiving PRBS7, both common modes: errors, lock, supply current
make check   # builds the checker bench from source and runs signoff run on every configuration in signoff/
```

`make corners` runs every bench at every corner, `make mc` the mismatch benches and `make crossings` the resistor crossings that no corner holds, all outside the whole run. `make layout`, `make bathtub` and `make bist` are not built yet and stop with a message.

The project needs `signoff`, the sign-off tool installed on the build machines, together with ngspice 45 built with its Icarus bridge (`d_cosim`) and Icarus Verilog. `.ci/run` checks for them and fails if any is missing. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. At present the run ends in SIGNOFF OPEN, with every open item on the pending list.

One whole `signoff run signoff/silvar.toml` took 4 min 24 s of wall time on this machine's 8 cores (32.5 CPU minutes), against the 30-minute aim of CI.

## Design figures

Where simulation moved a figure of the plan, the design follows the simulation:

| Figure | Plan | Built | Why |
|---|---|---|---|
| VCMREF | VDD - 0.55 V | 0.625 VDD, from equal res_high_po units | the middle of the output window stays near this fraction of VDD at every corner, while an IR drop moved the wrong way over process |
| Preamplifier gain | 3.5 | 2.8 at tt, 2.2 at ff_hot, 3.5 at ss_cold (`noise` bench) | a smaller swing keeps the stack nearer saturation at plus and minus 100 mV at the hot corners |
| Divider, a side | 2.9 kohm | 2.1 kohm | sets that gain with gm1 at 1.34 to 1.73 mS (`headroom` bench) |
| Test slice | 36 uA | 44 uA at tt (`headroom` bench) | gm1 is 1.5 mS at tt rather than 1.2 mS, and the slice is sized for 60 mV at the input |
| Comparator cross-coupled ratio | 2 to 2.5 | 2.1 | centres the hysteresis between 15 and 45 mV over the corners and the resistor crossings |
| Comparator input pair | regular Vt | low Vt | the preamplifier's output common mode is 0.96 V at ss_cold and 1.35 V (`headroom` bench), where a regular pair put the comparator's tail in triode |
| CMFB | differential pair | pair with a 1.2 kohm and 5 pF lag network at VCMFB | holds the output common mode within 60 mV of VCMREF (`headroom` bench) and the loop's phase margin above 53 degrees (`cmfb_loop` bench) |

Every figure in this section is from the same whole run on the schematic.

The design review table is in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`.
