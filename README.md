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

All figures are from one whole `signoff run signoff/silvar.toml` on the schematic (no layout is drawn yet), with estimated wire capacitors. The worst corner is the worst of the five corners at both input common modes. The resistor crossings come from `make crossings`, which runs every block's benches there with `signoff sim` outside the whole run.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| PRBS7 errors, 254 bits at 400 Mb/s, tt alone | 0 | 0 | 0 | met |
| PRBS7 lock, tt alone | 1 | 1 | 1 | met |
| PRBS7 errors at every corner | 0 | 0 | 0 (all corners) | met on the schematic, extracted pending |
| PRBS7 lock at every corner | 1 | 1 | 1 (all corners) | met on the schematic, extracted pending |
| Hysteresis | 15 to 45 mV | 29.9 mV | 21.3 mV (ff_hot), 31.5 mV (ss_hot) | met on the schematic, extracted pending |
| Offset sigma, 30 samples at tt | 4 mV | 2.23 mV | 2.23 mV (1.05 V) | met on the schematic, extracted pending |
| Delay, rising | 1.5 ns | 1.01 ns | 1.20 ns (ss_hot) | met on the schematic, extracted pending |
| Delay, falling | 1.5 ns | 1.00 ns | 1.18 ns (ss_hot) | met on the schematic, extracted pending |
| Duty-cycle distortion | 250 ps | 17 ps | 54 ps (ss_cold) | met on the schematic, extracted pending |
| Test mode, forced high, 30 samples at every corner | 1 | 1 | 1 (all 150) | met |
| Test mode, forced low, 30 samples at every corner | 1 | 1 | 1 (all 150) | met |
| Supply current at 400 Mb/s, checker excluded | 1.6 mA | 0.691 mA | (tt only) | met |
| Preamplifier headroom at the operating point | 0 mV | 81.0 mV | 61.0 mV (ss_cold, 1.35 V) | met |
| CMFB phase margin | 45 deg | 54.8 deg | 49.9 deg (ff_cold) | met |
| Start-up, settling after the supply ramp | 1000 ns | 0 ns | 0 ns | met |
| Model delay against transistors | 15 % | | | pending: no model yet |
| Checker bench, reset test, setup and hold slack, routing | 0 | | | pending: not built yet |
| Input noise (stretch, estimate from .noise of the preamplifier at the comparator's input; the comparator's own noise is not included) | 0.5 mV | 0.34 mV | 0.43 mV (ff_hot) | met |
| PRBS7 errors and lock at 800 Mb/s (stretch) | 0, 1 | 0, 1 | (tt only) | met |

The project adds rows of its own, judged in the same run:

| Row | Limit | tt | Range | Status |
|---|---|---|---|---|
| Trip midpoint shift with TESTP | 40 to 80 mV | 60.9 mV | 52.0 to 67.4 mV over the corners | met |
| Trip midpoint shift with TESTN | 40 to 80 mV | 61.0 mV | 52.0 to 67.5 mV over the corners | met |
| The two shifts, 30 samples at tt | 40 to 80 mV | | 53.7 to 69.5 mV | met |
| Output common-mode move in a test state | 50 mV | 2.5 mV | 4.2 mV (ff_hot) | met |
| The same, 30 samples at tt | 50 mV | | 4.3 mV | met |
| Offset sigma, 30 samples at ss_cold, ss_hot, ff_cold and ff_hot | 4 mV | | 2.03 (ss_cold) to 2.55 mV (ff_hot) | met |
| Hysteresis in every one of those samples | 15 to 45 mV | | 20.0 (ff_hot) to 34.0 mV (ss_hot) | met |
| Termination, differential | 90 to 125 ohm | 107.2 ohm | 90.8 (ff_cold) to 124.4 ohm (ss_hot) | met |

At the two resistor crossings (ss, 1.62 V, 85 C with low resistors; ff, 1.98 V, -20 C with high resistors), at both common modes:

| Bench | Slow hot, low resistors | Fast cold, high resistors |
|---|---|---|
| `prbs`: errors, lock, supply current | 0, 1, 0.65 mA | 0, 1, 0.72 mA |
| `trip`: hysteresis | 38.4 to 39.1 mV | 22.1 to 22.9 mV |
| `delay`: worst edge | 1.27 ns | 0.85 ns |
| `dcd` | 55 ps | 1 ps |
| `testmode`: both states forced, common-mode move | yes, 8.2 mV | yes, 1.2 mV |
| `testshift`: TESTP, TESTN | 66.4, 66.3 mV | 55.6, 55.7 mV |
| `headroom`: margin, signal margin, comparator margin | 17.5, 6.9, 22.0 mV | 137.1, 132.9, 274.6 mV |
| `cmfb_loop`: phase margin | 53.1 deg | 57.3 deg |
| `startup`: settling | 0 ns | 0 ns |
| `comp`: the comparator's own hysteresis | 70.2 mV | 64.1 mV |

The supply current is 0.691 mA against the plan's 0.7 mA budget. The comparator's output stage draws current only while OUT is low, so the figure depends on the data. The rows that are not met, and every part of the specification not built yet, are listed in `signoff/pending`, which CI prints.

## Set-up

Two commands do all the set-up on a fresh machine:

```
make typ     # the whole receiver at tt receiving PRBS7, both common modes: errors, lock, supply current
make check   # builds the checker bench from source and runs signoff run on every configuration in signoff/
```

`make corners` runs every bench at every corner, `make mc` the mismatch benches and `make crossings` every block's benches at the resistor crossings that no corner holds, all outside the whole run. `make layout`, `make bathtub` and `make bist` are not built yet and stop with a message.

The project needs `signoff`, the sign-off tool installed on the build machines, together with ngspice 45 built with its Icarus bridge (`d_cosim`) and Icarus Verilog. `.ci/run` checks for them and fails if any is missing. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. At present the run ends in SIGNOFF OPEN, with every open item on the pending list.

`.ci/run` on a fresh clone, with an empty HOME, took 6 min 14 s of wall time on this machine's 8 cores (42.8 CPU minutes), against the 30-minute aim of CI. Nearly all of it is the one configuration, `signoff/silvar.toml`: its spec check took 299 s and its faults check 74 s, and its 760 figures equal those of the whole run that the tables above quote. The test-mode rows sample 30 parts at each of five corners, so `testmode` simulates 240 ns and steps at 50 ps at most.

## Design figures

Where simulation moved a figure of the plan, the design follows the simulation:

| Figure | Plan | Built | Why |
|---|---|---|---|
| VCMREF | VDD - 0.55 V | 0.625 VDD, from equal res_high_po units | the middle of the output window stays near this fraction of VDD at every corner, while an IR drop moved the wrong way over process |
| Preamplifier gain | 3.5 | 2.50 at tt, 1.96 at ff_hot, 3.07 at ss_cold (`noise` bench) | a smaller swing keeps the stack in saturation at plus and minus 100 mV at 1.35 V common mode and 1.62 V |
| Divider, a side | 2.9 kohm | 1.66 kohm at tt | sets that gain with gm1 at 1.34 to 1.73 mS (`headroom` bench) |
| NMOS cascodes | | 48 um | the input device's drain keeps its room at plus and minus 100 mV at 1.35 V common mode |
| Test slice | 36 uA | 44 uA at tt (`headroom` bench) | gm1 is 1.5 mS at tt rather than 1.2 mS, and the slice is sized for 60 mV at the input |
| Comparator cross-coupled ratio | 2 to 2.5 | 1.62, loads 0.47 um long | with the degeneration below, centres the hysteresis between 15 and 45 mV over the corners and the resistor crossings |
| Comparator tail | one 300 uA source | two 100 uA sources with 630 ohm of res_high_po between the sources | part of the comparator's own hysteresis follows the divider's poly, and so the gain, over the resistor corners |
| Comparator input pair | regular Vt | low Vt | the preamplifier's output common mode is 0.96 V at ss_cold and 1.35 V (`headroom` bench), where a regular pair put the comparator's tail in triode |
| CMFB | differential pair | pair with a 1.2 kohm and 5 pF lag network at VCMFB | holds the output common mode within 60 mV of VCMREF (`headroom` bench) and the loop's phase margin above 49 degrees (`cmfb_loop` bench) |

The comparator's own hysteresis, from `signoff sim signoff/silvar.toml comp` at each corner (the comparator alone, driven about VCMREF), is 68.9 mV at tt, 76.3 mV at ss_cold, 75.9 mV at ss_hot, 58.4 mV at ff_cold and 39.6 mV at ff_hot. Every other figure in this section is from the same whole run on the schematic, and the divider's resistance from an operating point of the resistor alone at tt.

The design review table is in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`.
