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

Every block is a hand-written SPICE subcircuit on the kit's 1.8 V devices in `spice/`, joined in `spice/silvar_rx.spice`. The preamplifier and the comparator are drawn by `layout/core.py` (`make gds` writes their GDS to `build/layout/`), and every row below simulates their extraction. The checker is `rtl/prbs7_checker.sv`, with its Icarus bench and reset test in `tb/` and its OpenROAD run in `flow/`. The Python model in `model/` takes its parameters from block runs at each corner and gives the BER bathtub, and `doc/datasheet.md` is the datasheet.

## Results

The extracted columns are from one whole `signoff run signoff/silvar.toml` in the work tree, with silvar_preamp and silvar_comp extracted by signoff from the GDS of `layout/core.py` and the other blocks simulated from their schematics with estimated wire. The schematic column is the spec check of the same configuration (`signoff run signoff/silvar.toml --only spec`) in a copy of the project with the two layout keys taken out, so that every block is simulated from its schematic. The worst corner is the worst of the five corners at both input common modes. The model and checker rows came after that schematic run, so their schematic cells are empty. The model's rows come from the model bench, whose block runs and whole-receiver delay run simulate the extracted core too. The datasheet, `doc/datasheet.md`, gives every figure with its minimum, typical and maximum, its conditions and its source.

| Row | Limit | Schematic, worst | Extracted, tt | Extracted, worst | Status |
|---|---|---|---|---|---|
| PRBS7 errors, 254 bits at 400 Mb/s, tt alone | 0 | 0 | 0 | 0 | met |
| PRBS7 lock, tt alone | 1 | 1 | 1 | 1 | met |
| PRBS7 errors at every corner | 0 | 0 | 0 | 0 (all corners) | met |
| PRBS7 lock at every corner | 1 | 1 | 1 | 1 (all corners) | met |
| Hysteresis | 15 to 45 mV | 19.7 mV (ff_hot), 29.0 mV (ss_hot) | 28.1 mV | 19.7 mV (ff_hot), 29.7 mV (ss_hot) | met |
| Offset sigma, 30 samples at tt | 4 mV | 2.22 mV | 2.08 mV | 2.08 mV (1.05 V) | met |
| Delay, rising | 1.5 ns | 1.20 ns (ss_hot) | 1.16 ns | 1.39 ns (ss_hot) | met |
| Delay, falling | 1.5 ns | 1.17 ns (ss_hot) | 1.14 ns | 1.35 ns (ss_hot) | met |
| Duty-cycle distortion | 250 ps | 61 ps (ss_hot) | 54 ps | 87 ps (ss_hot) | met |
| Test mode, forced high, 30 samples at every corner | 1 | 1 (all 150) | 1 | 1 (all 150) | met |
| Test mode, forced low, 30 samples at every corner | 1 | 1 (all 150) | 1 | 1 (all 150) | met |
| Supply current at 400 Mb/s, checker excluded | 1.6 mA | 0.693 mA | 0.693 mA | (tt only) | met |
| Preamplifier headroom at the operating point | 0 mV | 61.0 mV (ss_cold, 1.35 V) | 81.0 mV | 61.3 mV (ss_cold, 1.35 V) | met |
| CMFB phase margin | 45 deg | 49.9 deg (ff_cold) | 52.8 deg | 49.1 deg (ff_hot) | met |
| Start-up, settling after the supply ramp | 1000 ns | 0 ns | 0 ns | 0 ns | met |
| Model delay against the extracted transistors, at the same corner | 15 % | | 4.8 % | 6.8 % (ff_cold) | met |
| Checker bench: failed cases of 9 | 0 | | 0 | (no corners) | met |
| Checker reset test: outputs unknown after reset | 0 | | 0 | (no corners) | met |
| Checker setup slack at 400 MHz, 5 % derate, worst of ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 | 0 ns | | 0.11 ns (ss_n40C_1v60) | (flow corners) | met |
| Checker hold slack | 0 ns | | 0.14 ns (ff_n40C_1v95) | (flow corners) | met |
| Checker routing violations after detailed routing | 0 | | 0 | (flow) | met |
| Input noise (stretch, estimate from .noise of the preamplifier at the comparator's input; the comparator's own noise is not included) | 0.5 mV | 0.43 mV (ff_hot) | 0.31 mV | 0.39 mV (ff_hot) | met |
| PRBS7 errors and lock at 800 Mb/s (stretch) | 0, 1 | 0, 1 | 0, 1 | (tt only) | met |

The project adds rows of its own, judged in the same runs:

| Row | Limit | Schematic | Extracted, tt | Extracted, range | Status |
|---|---|---|---|---|---|
| Trip midpoint shift with TESTP | 40 to 80 mV | 51.9 to 67.4 mV | 60.8 mV | 53.0 (ss_cold) to 68.0 mV (ss_hot) | met |
| Trip midpoint shift with TESTN | 40 to 80 mV | 51.9 to 67.5 mV | 60.8 mV | 52.9 (ss_cold) to 68.0 mV (ss_hot) | met |
| The two shifts, 30 samples at tt | 40 to 80 mV | 53.7 to 69.3 mV | | 54.1 to 69.5 mV | met |
| Output common-mode move in a test state | 50 mV | 4.2 mV (ff_hot) | 2.5 mV | 4.5 mV (ff_hot) | met |
| The same, 30 samples at tt | 50 mV | 4.3 mV | | 4.9 mV | met |
| Offset sigma, 30 samples at ss_cold, ss_hot, ff_cold and ff_hot | 4 mV | 2.03 to 2.54 mV | | 1.93 (ss_cold) to 2.29 mV (ff_hot) | met |
| Hysteresis in every one of those samples | 15 to 45 mV | 18.7 to 31.1 mV | | 17.9 (ff_hot) to 32.6 mV (ss_hot) | met |
| Termination, differential | 90 to 125 ohm | 90.8 to 124.4 ohm | 107.2 ohm | 90.8 (ff_cold) to 124.4 ohm (ss_hot) | met |
| Model hysteresis at the input, at each end of the common-mode range | 15 to 45 mV | | 25.5 and 26.3 mV | 18.8 (ff_hot) to 27.8 mV (ss_hot) | met |

The termination is a schematic block in both columns. Two more configurations judge the views apart. `signoff/schematic.toml` holds the offset sigma from the schematic, which the specification asks for as well as the extracted one: 2.22 mV at tt and 2.22 mV at ss_hot over 30 samples (SIGNOFF PASS). `signoff/core.toml` runs DRC, LVS and extraction of the drawn cells and one row on each block alone, at tt, ss_cold and ff_hot, on the extraction (SIGNOFF PASS):

| Cell | Area | DRC (KLayout deck and Magic) | LVS | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| silvar_preamp | 1233.8 um2 | 0 errors | matched | differential gain with the CMFB, comparator load | 1.8 to 3.5 | 2.50 | 3.02 | 1.99 |
| silvar_comp | 582.1 um2 | 0 errors | matched | the comparator's own hysteresis, alone about VCMREF | 30 to 90 mV | 64.6 mV | 71.1 mV | 37.4 mV |

The areas are signoff's area_um2 figures. The receiver's hysteresis is the comparator's own divided by the preamplifier's gain, so each block is held to the window that keeps the quotient within 15 to 45 mV. The preamplifier's bandwidth from the same bench is 968 MHz at tt, 837 MHz at ss_cold and 1020 MHz at ff_hot.

At the two resistor crossings (ss, 1.62 V, 85 C with low resistors; ff, 1.98 V, -20 C with high resistors), at both common modes, `make crossings` runs every block's benches with `signoff sim` on the extracted core:

| Bench | Slow hot, low resistors | Fast cold, high resistors |
|---|---|---|
| `prbs`: errors, lock, supply current | 0, 1, 0.64 to 0.65 mA | 0, 1, 0.73 to 0.74 mA |
| `trip`: hysteresis | 36.1 to 36.8 mV | 20.9 to 21.7 mV |
| `delay`: worst edge | 1.47 ns | 0.97 ns |
| `dcd` | 110 ps | 29 ps |
| `testmode`: both states forced, common-mode move | yes, 8.4 mV | yes, 1.2 mV |
| `testshift`: TESTP, TESTN | 67.2, 67.2 mV | 54.5, 54.5 mV |
| `headroom`: margin, signal margin, comparator margin | 17.8, 7.0, 22.9 mV | 136.3, 132.2, 263.7 mV |
| `cmfb_loop`: phase margin | 48.9 deg | 57.1 deg |
| `startup`: settling | 0 ns | 0 ns |
| `noise`: preamplifier gain, input noise | 1.90, 0.40 mV | 3.17, 0.25 mV |
| `comp`: the comparator's own hysteresis | 65.4 mV | 61.9 mV |

The slow hot crossing is the tightest point of the delay, 1.47 ns against 1.5 ns. The supply current is 0.693 mA against the plan's 0.7 mA budget. The comparator's output stage draws current only while OUT is low, so the figure depends on the data. The rows that are not met, and every part of the specification not built yet, are listed in `signoff/pending`, which CI prints.

## Layout

![The drawn core](doc/core_layout.png)

`layout/core.py` draws both cells with klayout.db, layer by layer, as rows of fingers with met2 buses across each row and met3 trunks between rows. The preamplifier (left, 16.2 by 76.3 um) stacks its tail, the input pair, the NMOS cascodes, then in its well the PMOS cascodes, the loads and the test-slice switches, every pair of devices mirrored about the centre line. The input pair is a common centroid of four 10 um fingers a device, A B B A over B A A B about shared TAIL strips, with a dummy on VSS at each end of each row, and the tail's 20 fingers keep the IREF unit's 2 um. The comparator (right, 15.4 by 37.7 um) has its three degeneration resistors at the bottom, its split tail in pairs of fingers, the input pair as four single-finger islands in A B B A, and in its well the cross-coupled and diode loads, each A B B A, in two rows that share their strips so that the latch nodes DN and DP stay short. In each cell the NMOS devices sit inside one substrate tap ring and the PMOS devices inside one well tap ring, on one VSS and one VDD. `make plots` redraws the picture from the GDS with `doc/plot_layout.py`.

## Set-up

Two commands do all the set-up on a fresh machine:

```
make typ     # draws the core, then the whole receiver at tt receiving PRBS7, both common modes: errors, lock, supply current
make check   # builds the checker bench and the core from source and runs signoff run on every configuration in signoff/
```

`make corners` runs every bench at every corner, `make mc` the mismatch benches and `make crossings` every block's benches at the resistor crossings that no corner holds, all outside the whole run. `make gds` draws the core, and `make layout` draws it, signs off `signoff/core.toml` (DRC, LVS, extraction and the two block rows) and runs the receiver's short benches on the extraction at tt. `make bathtub` runs the model bench at every corner (about 2 minutes on 5 cores) and prints and plots BER against the sampling instant at 100 mV and 400 Mb/s from the model, at tt and at the worst corner, into `build/bathtub/`. `make bist` runs the checker's Icarus bench, its reset test and its OpenROAD flow (`flow/run.sh`, about 2 minutes). `make test` runs the short tests of the model's waveform code, and `make plots` redraws the pictures in `doc/` from fresh runs (about 10 minutes).

The project needs `signoff`, the sign-off tool installed on the build machines, together with ngspice 45 built with its Icarus bridge (`d_cosim`), Icarus Verilog, OpenROAD-flow-scripts in `$FLOW_HOME` with the kit in `$PDK_ROOT`, and a Python 3 (`$PYTHON_EXE`, or `python3`). `make` installs the Python packages that the project imports (numpy, scipy, pytest, matplotlib and KLayout's `klayout`) from PyPI where one is missing. `.ci/run` checks for the other tools and fails if one is missing. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. At present all three configurations end in SIGNOFF PASS, and the pending list is empty.

`.ci/run` on a fresh clone of the final tree, with an empty HOME, took 22 min 1 s of wall time on this machine's 8 cores, against the 30-minute aim of CI, and all three configurations ended in SIGNOFF PASS. The configurations run one after another: `signoff/core.toml` took 9 s, `signoff/schematic.toml` 24 s and `signoff/silvar.toml` 1285 s, of which its spec check on the extracted core took 664 s and its faults check 620 s. Its 780, 6 and 4 values equal those that the tables above and the datasheet quote, which came from a `make check` on a copy of the tree before the checker's timing was closed (21 min 36 s, 112 CPU minutes), except the checker's setup and hold slack, which are from the final run. An earlier clean-clone run of that tree took 28 min 51 s while other jobs used two to three of the cores beside it. The faults check is the longest part, because fault_testn_steering and fault_testp_dead each run test mode in 30 samples at five corners, and fault_comparator_ratio_model runs the model bench at five corners. The test-mode rows sample 30 parts at each of five corners, so `testmode` simulates 240 ns and steps at 50 ps at most.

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
| Comparator pair and loads | one finger each | two fingers each, drawn A B B A | they set the offset and the hysteresis, so they are interdigitated in the layout |
| CMFB | differential pair | pair with a 1.2 kohm and 5 pF lag network at VCMFB | holds the output common mode within 60 mV of VCMREF (`headroom` bench) and the loop's phase margin above 49 degrees (`cmfb_loop` bench) |

Before the core was drawn, the comparator's own hysteresis, from `signoff sim signoff/silvar.toml comp` at each corner on the schematic (the comparator alone, driven about VCMREF), was 68.9 mV at tt, 76.3 mV at ss_cold, 75.9 mV at ss_hot, 58.4 mV at ff_cold and 39.6 mV at ff_hot. The other figures in this section are from the last whole run on the schematic before the core was drawn, and the divider's resistance from an operating point of the resistor alone at tt.

The design review table is in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`.
