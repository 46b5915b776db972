# Silvar

Silvar is an LVDS receiver hard macro for a SKY130 image sensor. It terminates the line on chip, amplifies the differential input in a telescopic cascode preamplifier with common-mode feedback, and decides the bit in a continuous-time comparator with internal hysteresis, so that 400 Mb/s from 100 mV is received with no trim over 1.62 to 1.98 V, -20 to 85 C and 1.05 to 1.35 V of input common mode. Two test pins force the output through the preamplifier, and a PRBS7 checker counts errors for built-in test. EN powers the macro down for the sensor's standby, and a fail-safe detector on the pads holds OUT high, and raises IDLE, while the line carries no signal.

```
 PAD_P --+---------------+      +----------------+
         | silvar_term   +----->| silvar_preamp  |==OUTP/OUTN==> silvar_comp --DEC--> silvar_buf --> OUT --> checker
         | 2 x 53.6 ohm  |      | telescopic     |<--VCMFB-- silvar_cmfb (divider, error pair, lag network)
 PAD_N --+------+--------+      +----------------+                ^ OUTP/OUTN      OUT = EN and (DEC or IDLE)
         |      |VCT                 ^ TESTP, TESTN steer a load slice between the outputs       ^ IDLE
         +------+--> silvar_idle: window on the pads, VCT string at 2/3 VDD, assert filter ---------+--> IDLE
                +--> silvar_bias <-- IREF 10 uA: VBN VBP VCASN (follows VCT) VCASP VCMREF (0.615 VDD), VDDC
                                 <-- EN: every bias line to its off rail, strings opened, comparator supply cut
```

Every block is a hand-written SPICE subcircuit on the kit's 1.8 V devices in `spice/`, joined in `spice/silvar_rx.spice`. The preamplifier and the comparator are drawn by `layout/core.py` (`make gds` writes their GDS to `build/layout/`), and every row below simulates their extraction. The checker is `rtl/prbs7_checker.sv`, with its Icarus bench and reset test in `tb/` and its OpenROAD run in `flow/`. The Python model in `model/` takes its parameters from block runs at each corner and gives the BER bathtub, and `doc/datasheet.md` is the datasheet.

## Results

The extracted columns are from one whole run of `.ci/run` on a fresh clone of the final tree (`signoff run signoff/silvar.toml` within it), with silvar_preamp and silvar_comp extracted by signoff from the GDS of `layout/core.py` and the other blocks simulated from their schematics with estimated wire. The schematic column is the spec check of the same configuration (`signoff run signoff/silvar.toml --only spec`) in a copy of the project with the two layout keys taken out, so that every block is simulated from its schematic. The worst corner is the worst of the five corners at both input common modes. The model's rows come from the model bench, whose block runs and whole-receiver delay run simulate the extracted core too. The datasheet, `doc/datasheet.md`, gives every figure with its minimum, typical and maximum, its conditions and its source.

| Row | Limit | Schematic, worst | Extracted, tt | Extracted, worst | Status |
|---|---|---|---|---|---|
| PRBS7 errors, 254 bits at 400 Mb/s, tt alone | 0 | 0 | 0 | 0 | met |
| PRBS7 lock, tt alone | 1 | 1 | 1 | 1 | met |
| PRBS7 errors at every corner | 0 | 0 | 0 | 0 (all corners) | met |
| PRBS7 lock at every corner | 1 | 1 | 1 | 1 (all corners) | met |
| Hysteresis | 15 to 45 mV | 21.0 mV (ff_hot), 34.1 mV (ss_hot) | 32.4 mV | 20.9 mV (ff_hot), 34.7 mV (ss_hot) | met |
| Offset sigma, 30 samples at tt | 4 mV | 2.39 mV | 2.08 mV | 2.08 mV (1.05 V) | met |
| Delay, rising | 1.5 ns | 1.17 ns (ss_hot) | 1.13 ns | 1.35 ns (ss_hot) | met |
| Delay, falling | 1.5 ns | 1.16 ns (ss_hot) | 1.12 ns | 1.34 ns (ss_hot) | met |
| Duty-cycle distortion | 250 ps | 69 ps (ss_cold) | 14 ps | 78 ps (ss_cold) | met |
| Test mode, forced high, 30 samples at every corner | 1 | 1 (all 150) | 1 | 1 (all 150) | met |
| Test mode, forced low, 30 samples at every corner | 1 | 1 (all 150) | 1 | 1 (all 150) | met |
| Supply current at 400 Mb/s, checker excluded | 1.6 mA | 0.767 mA | 0.767 mA | (tt only) | met |
| Headroom at the operating point, the stack with the bias and CMFB devices | 0 mV | 42.2 mV (ss_hot, 1.35 V) | 83.3 mV | 42.2 mV (ss_hot, 1.35 V) | met |
| CMFB phase margin | 45 deg | 58.9 deg (ff_cold) | 61.4 deg | 59.1 deg (ff_cold) | met |
| Start-up, settling after the supply ramp | 1000 ns | 0 ns | 0 ns | 0 ns | met |
| Model delay against the extracted transistors, at the same corner | 15 % | 5.8 % (ff_cold) | 6.3 % | 7.2 % (ff_cold) | met |
| Checker bench: failed cases of 9 | 0 | 0 | 0 | (no corners) | met |
| Checker reset test: outputs unknown after reset | 0 | 0 | 0 | (no corners) | met |
| Checker setup slack at 400 MHz, 5 % derate, worst of ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 | 0 ns | 0.11 ns | 0.11 ns (ss_n40C_1v60) | (flow corners) | met |
| Checker hold slack | 0 ns | 0.14 ns | 0.14 ns (ff_n40C_1v95) | (flow corners) | met |
| Checker routing violations after detailed routing | 0 | 0 | 0 | (flow) | met |
| Input noise (stretch, estimate from .noise of the preamplifier at the comparator's input; the comparator's own noise is not included) | 0.5 mV | 0.42 mV (ff_hot) | 0.30 mV | 0.38 mV (ff_hot) | met |
| PRBS7 errors and lock at 800 Mb/s (stretch) | 0, 1 | 0, 1 | 0, 1 | (tt only) | met |

The model's schematic cell is the model bench run on the schematic in that copy, whose block runs simulate the schematic too. The checker's rows are the same in both runs.

The project adds rows of its own, judged in the same runs:

| Row | Limit | Schematic | Extracted, tt | Extracted, range | Status |
|---|---|---|---|---|---|
| Trip midpoint shift with TESTP, read at DEC | 40 to 80 mV | 51.1 to 65.8 mV | 59.6 mV | 52.2 (ss_cold) to 67.0 mV (ss_hot) | met |
| Trip midpoint shift with TESTN, read at DEC | 40 to 80 mV | 51.1 to 65.9 mV | 59.6 mV | 52.2 (ss_cold) to 67.0 mV (ss_hot) | met |
| The two shifts, 30 samples at tt | 40 to 80 mV | 53.2 to 68.4 mV | | 52.5 to 68.3 mV | met |
| Output common-mode move in a test state | 50 mV | 1.01 mV | 0.63 mV | 1.02 mV (ff_hot) | met |
| The same, 30 samples at tt | 50 mV | 1.56 mV | | 1.61 mV | met |
| Offset sigma, 30 samples at ss_cold, ss_hot, ff_cold and ff_hot | 4 mV | 2.23 to 2.68 mV | | 2.02 (ss_cold) to 2.22 mV (ff_hot) | met |
| Hysteresis in every one of those samples | 15 to 45 mV | 18.9 to 37.3 mV | | 19.2 (ff_hot) to 38.1 mV (ss_hot) | met |
| Stack margin at plus and minus 100 mV, 30 samples at ss_hot and ff_hot | 0 mV | 1.1 mV (ss_hot, 1.35 V) | | 7.7 mV (ss_hot, 1.35 V) to 63.9 mV | met |
| Comparator pair and tail margin, the same samples | 0 mV | 15.0 mV (ss_hot, 1.35 V) | | 17.0 mV (ss_hot, 1.35 V) to 96.2 mV | met |
| Delay, rising, 30 samples at ss_hot | 1.5 ns | 1.12 to 1.23 ns | | 1.29 to 1.39 ns | met |
| Delay, falling, 30 samples at ss_hot | 1.5 ns | 1.09 to 1.19 ns | | 1.28 to 1.40 ns | met |
| PRBS7 errors and lock at 800 Mb/s at every corner | 0, 1 | 0, 1 | 0, 1 | 0, 1 (all corners) | met |
| Termination, differential | 90 to 125 ohm | 90.8 to 124.4 ohm | 107.2 ohm | 90.8 (ff_cold) to 124.4 ohm (ss_hot) | met |
| Model hysteresis at the input, at each end of the common-mode range | 15 to 45 mV | 20.0 to 31.9 mV | 29.3 and 30.3 mV | 19.9 (ff_hot) to 32.5 mV (ss_hot) | met |

The two modes of the second stage have rows of their own in the same configuration, at every corner and both common modes unless a row says otherwise. Their blocks (silvar_idle, and the switches in silvar_bias, silvar_cmfb and silvar_buf) are schematics in both columns.

| Row | Limit | Schematic | Extracted, tt | Extracted, range | Status |
|---|---|---|---|---|---|
| VDD current with EN low, 400 Mb/s clock on the pads | 1 uA | 0.019 uA (ff_hot) | 0.00015 uA | 0.019 uA (ff_hot) | met |
| OUT and IDLE low in power-down | 1, 1 | 1, 1 | 1, 1 | 1, 1 (all corners) | met |
| Wake, EN rising to the first of the right bits | 1000 ns | 132 to 224 ns | 182, 187 ns | 142 (ff_hot) to 209 ns (ss_cold) | met |
| Wake with open pads: OUT high after EN, no low glitch | 1 | 1 | 1 | 1 (all corners) | met |
| Window edge, negative side, 5 us triangle | 25 to 75 mV | 41.2 to 61.9 mV | 51.3, 50.8 mV | 41.2 (ff_cold) to 61.9 mV (ss_hot) | met |
| Window edge, positive side, 5 us triangle | 25 to 75 mV | 41.2 to 61.9 mV | 51.3, 50.8 mV | 41.2 (ff_cold) to 61.9 mV (ss_hot) | met |
| The two edges, 30 samples at tt, ss_hot, ff_cold and ff_hot | 25 to 75 mV | 35.6 to 72.9 mV | | 28.3 (ff_cold, 1.35 V) to 72.3 mV (ss_hot, 1.35 V) | met |
| Plus and minus 100 mV held 5 us: OUT follows, IDLE low | 1 | 1 | 1 | 1 (all corners) | met |
| Pads driven to the common mode: OUT and IDLE high | 1 | 1 | 1 | 1 (all corners) | met |
| Assert time | 100 to 500 ns | 140 to 238 ns | 202 ns | 140 (ff_hot) to 238 ns (ss_cold) | met |
| Release time, from the pads passing -50 mV | 10 ns | 2.3 to 4.8 ns | 3.1 ns | 5.0 ns (ss_cold) | met |
| Pads open, driver removed: OUT and IDLE high | 1 | 1 | 1 | 1 (all corners, 1.2 V before) | met |
| PRBS7 errors and lock after 1 us of idle line | 0, 1 | 0, 1 | 0, 1 | 0, 1 (all corners) | met |

At the leakiest point of the ranges, ff at 1.98 V and 85 C, which no corner holds, `signoff sim signoff/silvar.toml standby --corner ff_cold --at temp=85` gives 0.022 uA at both common modes (extracted core). With open pads, VCT reaches 1.07 V at the 1.62 V corners, 1.19 V at tt and 1.31 V at ff_cold within 4 us (`idle_open`). The trip and testshift benches read DEC, the comparator's decision, because OUT's static transfer now includes the fail-safe; at every corner and both common modes they give the hysteresis within 0.10 mV, the offset within 0.05 mV and the test shifts within 0.55 mV of what they read from OUT on the receiver before the modes (`signoff sim`, extracted core). `fault_standby_string` (the VCMREF ladder tied to VDD without its switch) fails standby_current at every corner (6.7 to 10.8 uA), and `fault_idle_one_side` (the detector's N side without its source resistor) fails idle_window_low at every corner (1.2 to 5.2 mV).

The mismatch samples of the two columns are different draws, because the drawn core's extraction has other devices than its schematic, and the modes' devices changed every draw of both against the tables of the first landing. The termination is a schematic block in both columns. Two more configurations judge the views apart. `signoff/schematic.toml` holds the offset sigma from the schematic, which the specification asks for as well as the extracted one: 2.39 mV at tt and 2.41 mV at ss_hot over 30 samples (SIGNOFF PASS). `signoff/core.toml` runs DRC, LVS and extraction of the drawn cells and one row on each block alone, at tt, ss_cold and ff_hot, on the extraction (SIGNOFF PASS):

| Cell | Area | DRC (KLayout deck and Magic) | LVS | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| silvar_preamp | 1314.6 um2 | 0 errors | matched | differential gain with the CMFB, comparator load | 1.8 to 3.5 | 2.48 | 2.98 | 1.97 |
| silvar_comp | 582.1 um2 | 0 errors | matched | the comparator's own hysteresis, alone about VCMREF | 30 to 90 mV | 73.4 mV | 81.4 mV | 39.3 mV |

The areas are signoff's area_um2 figures. The receiver's hysteresis is the comparator's own divided by the preamplifier's gain, so each block is held to the window that keeps the quotient within 15 to 45 mV. The preamplifier's bandwidth from the same bench is 873 MHz at tt, 776 MHz at ss_cold and 946 MHz at ff_hot.

At the two resistor crossings (ss, 1.62 V, 85 C with low resistors; ff, 1.98 V, -20 C with high resistors), at both common modes, `make crossings` runs every block's benches with `signoff sim` on the extracted core, and `delay` with 30 samples at the slow hot one:

| Bench | Slow hot, low resistors | Fast cold, high resistors |
|---|---|---|
| `prbs`: errors, lock, supply current | 0, 1, 0.72 to 0.73 mA | 0, 1, 0.79 to 0.80 mA |
| `trip`: hysteresis | 42.0 to 43.1 mV | 23.7 to 24.5 mV |
| `delay`: worst edge | 1.41 ns | 0.94 ns |
| `delay`: worst edge in 30 samples | 1.47 ns (1.468, falling, 1.05 V) | |
| `dcd` | 51 ps | 3.4 ps |
| `testmode`: both states forced, common-mode move | yes, 1.5 mV | yes, 0.4 mV |
| `testshift`: TESTP, TESTN | 66.1, 66.0 mV | 53.6, 53.5 mV |
| `headroom`: margin, signal margin, comparator margin | 31.5, 13.7, 30.1 mV | 125.4, 110.9, 306.3 mV |
| `cmfb_loop`: phase margin | 61.4 deg | 63.1 deg |
| `startup`: settling | 0 ns | 0 ns |
| `noise`: preamplifier gain, input noise | 1.89, 0.38 mV | 3.13, 0.25 mV |
| `comp`: the comparator's own hysteresis | 75.9 mV | 68.3 mV |
| `standby`: VDD current with EN low | 0.0008 uA | 0.0002 uA |
| `wake`: EN to the first of the right bits | 177 ns | 197 ns |
| `wake_open`: OUT high after EN, VCT after 4 us | 1.35 ns, 1.07 V | 0.67 ns, 1.30 V |
| `idle_window`: each edge, 5 us triangle | 48.9 to 50.0 mV | 53.9 mV |
| `idle`: held levels, shorted pads, assert, release | right, high, 168 ns, 3.9 ns | right, high, 232 ns, 2.8 ns |
| `idle_open`: OUT and IDLE, VCT | high, 1.07 V | high, 1.31 V |

The slow hot crossing is the tightest point of the delay, 1.41 ns against 1.5 ns, and of the hysteresis, 43.1 mV against 45 mV, because its low resistors lower the preamplifier's gain. In 30 mismatch samples there the slowest part reaches 1.468 ns. The gate in the data path and the detector's load on the pads took 8 ps of the 30 ps that the second stage's gate, detector and the macro's wiring share there, so about 20 ps is left for the wiring of the third stage. These samples are a new draw: adding the modes' devices changed every draw, and the same bench read 1.499 ns in the draw before. The supply current at 400 Mb/s is 0.757 and 0.767 mA, of which the detector and the VCT string take 66 uA with the line idle. The comparator's output stage draws current only while OUT is low, so the figure depends on the data. The rows that are not met, and every part not built yet, are listed in `signoff/pending`, which CI prints. No row of signoff's checks stands there; it lists the rest of the macro's layout, which the third stage draws.

## Layout

![The drawn core](doc/core_layout.png)

`layout/core.py` draws both cells with klayout.db, layer by layer, as rows of fingers with met2 buses across each row and met3 trunks between rows. The preamplifier (left, 16.2 by 81.3 um) stacks its tail, the input pair, the NMOS cascodes, then in its well the PMOS cascodes, the loads and the test-slice switches, every pair of devices mirrored about the centre line. The input pair is a common centroid of four 10 um fingers a device, A B B A over B A A B about shared TAIL strips, with a dummy on VSS at each end of each row, and the tail's 20 fingers keep the IREF unit's 2 um. The comparator (right, 15.4 by 37.7 um) has its three degeneration resistors at the bottom, its split tail in pairs of fingers, the input pair as four single-finger islands in A B B A, and in its well the cross-coupled and diode loads in two rows that share their strips, so that the latch nodes DN and DP stay short. Each row is VDD, dummy, VDD DN VDD DP VDD, dummy, VDD: DN and DP are mirror images about the middle VDD strip with equal drain area and edges, each device's two fingers sit either side of its own drain strip, and the dummies on VDD keep every active finger off the diffusion's edge. In each cell the NMOS devices sit inside one substrate tap ring and the PMOS devices inside one well tap ring, on one VSS and one VDD. `make plots` redraws the picture from the GDS with `doc/plot_layout.py`.

## Set-up

Two commands do all the set-up on a fresh machine:

```
make typ     # draws the core, then the whole receiver at tt receiving PRBS7, both common modes: errors, lock, supply current
make check   # builds the checker bench and the core from source and runs signoff run on every configuration in signoff/
```

`make corners` runs every bench at every corner, `make mc` the mismatch benches and `make crossings` every block's benches at the resistor crossings that no corner holds, all outside the whole run. `make gds` draws the core, and `make layout` draws it, signs off `signoff/core.toml` (DRC, LVS, extraction and the two block rows) and runs the receiver's short benches on the extraction at tt. `make bathtub` runs the model bench at every corner (about 2 minutes on 5 cores) and prints and plots BER against the sampling instant at 100 mV and 400 Mb/s from the model, at tt and at the worst corner, into `build/bathtub/`. `make bist` runs the checker's Icarus bench, its reset test and its OpenROAD flow (`flow/run.sh`, about 2 minutes). `make test` runs the short tests of the model's waveform code, and `make plots` redraws the pictures in `doc/` from fresh runs (about 10 minutes).

The project needs `signoff`, the sign-off tool installed on the build machines, together with ngspice 45 built with its Icarus bridge (`d_cosim`), Icarus Verilog, OpenROAD-flow-scripts in `$FLOW_HOME` with the kit in `$PDK_ROOT`, and a Python 3 (`$PYTHON_EXE`, or `python3`). `make` installs the Python packages that the project imports (numpy, scipy, pytest, matplotlib and KLayout's `klayout`) from PyPI where one is missing. `.ci/run` checks for the other tools and fails if one is missing. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. At present all three configurations end in SIGNOFF PASS, and the pending list holds only the parts of the second and third stages that are not built.

`.ci/run` on a fresh clone of the final tree, with an empty HOME and nothing else running, took 23 min 30 s of wall time on this machine's 8 cores, against the 30-minute aim of CI, and all three configurations ended in SIGNOFF PASS. The configurations run one after another: `signoff/core.toml` took 7 s, `signoff/schematic.toml` 34 s and `signoff/silvar.toml` 1366 s, of which its spec check on the extracted core took 744 s and its faults check 622 s. Its values equal those that the tables above quote. The power-down and fail-safe modes added 16 rows and two faults; to pay for them, every long transient bench now sets a largest time step (`prbs` 50 ps, `prbs800` 25 ps, `delay` and `dcd` 10 ps, `startup`, `wake` and `testmode` 100 ps), and the `delay` deck starts from the operating point with its steps at 10 and 50 ns and stops at 55 ns. Before the modes the same run took 21 min 0 s (spec check 748 s, faults check 483 s). The 30-sample delay rows at ss_hot are the dearest part of the spec check (about 30 CPU minutes); the 240 samples of the `idle_window` rows read the window before the assert filter, so that each is a 10 us triangle with a point every 10 ns, about 2 s of CPU. fault_comparator_ratio_model runs the model bench at five corners, and is the longest fault. The test-mode rows sample 30 parts at each of five corners, so `testmode` simulates 240 ns and steps at 50 ps at most.

## Design figures

Where simulation moved a figure of the plan, the design follows the simulation:

| Figure | Plan | Built | Why |
|---|---|---|---|
| VCMREF | VDD - 0.55 V | 8/13 VDD (0.615), from equal res_high_po units | the middle of the output window stays near this fraction of VDD at every corner, while an IR drop moved the wrong way over process |
| Preamplifier gain | 3.5 | 2.50 at tt, 1.96 at ff_hot, 3.07 at ss_cold (`noise` bench) | a smaller swing keeps the stack in saturation at plus and minus 100 mV at 1.35 V common mode and 1.62 V |
| Divider, a side | 2.9 kohm | 1.66 kohm at tt | sets that gain with gm1 at 1.34 to 1.73 mS (`headroom` bench) |
| NMOS cascodes | | 48 um | the input device's drain keeps its room at plus and minus 100 mV at 1.35 V common mode |
| Test slice | 36 uA | 44 uA at tt (`headroom` bench) | gm1 is 1.5 mS at tt rather than 1.2 mS, and the slice is sized for 60 mV at the input |
| PMOS cascodes | | 60 um, their bias reference at the same density | a lower Vdsat frees room at the top of the output window, which VCASP gives to the cascodes at the signal's peak |
| VCASP reference | 10 uA | 40 uA in four units and a 1.41 um wide resistor | its mismatch moved the cascodes' margin one for one |
| VCASN replica | input device at the pair's density, 0.27 V in a resistor | input device at a tenth of that density, 0.14 V in the resistor, its PMOS source from its own low-density diode | less of the drop follows the resistor corners, and the source stays saturated at 1.35 V and 1.62 V |
| Comparator cross-coupled ratio | 2 to 2.5 | 1.75, loads 0.40 um long | with the degeneration below, centres the hysteresis between 15 and 45 mV over the corners and the resistor crossings; the shorter loads hold the pair's drains higher and answer faster |
| Comparator tail | one 300 uA source | two 100 uA sources with 630 ohm of res_high_po between the sources | part of the comparator's own hysteresis follows the divider's poly, and so the gain, over the resistor corners |
| Comparator input pair | regular Vt | low Vt | the preamplifier's output common mode is 0.96 V at ss_cold and 1.35 V (`headroom` bench), where a regular pair put the comparator's tail in triode |
| Comparator pair and loads | one finger each | two fingers each; the pair drawn A B B A, each load's two fingers about its own drain strip, with a dummy at each end of the load rows | they set the offset and the hysteresis, so the pair is interdigitated and the latch nodes DN and DP see the same drain area, edges and wiring |
| CMFB | differential pair | pair into a low-Vt diode beside a 15 uA source, the same load on both sides, a 1.5 kohm and 5 pF lag network at VCMFB | the pair's gain into the shunted diode is twice a plain diode's, so the output common mode's sigma is 5 mV rather than 13.5 mV at ss_hot (`headroom` with 30 samples), and the loop's phase margin stays above 58 degrees (`cmfb_loop` bench) |
| Power-down switches | at the top of each string | PMOS 0.2 um long, 20 to 40 um wide at the VCMREF ladder and the VCASP resistor | the kit's 0.15 um PMOS leaks about 20 nA/um at ff_hot; the wide switches drop 2 and 5 mV, where the first sizes dropped 37 and 25 mV and moved VCMREF and VCASP |
| Comparator supply | VDD | VDDC, through a 240 by 0.2 um PMOS header in silvar_bias that opens in power-down | the drawn comparator's low-Vt output stage leaked 3.1 uA at ff_hot with EN low; the header drops 3 to 8 mV over the corners |
| VCASP resistor | | 19 um (0.19 V at tt), from 20.8 um | the modes' devices changed every mismatch draw and the PMOS cascodes went 6.7 mV into triode in the worst sample at ss_hot; a higher VCASP gives them room from the loads |
| Fail-safe window | two comparators with built-in offsets | each an NMOS pair with one 29 uA tail under the losing device and about 3.6 kohm between the sources, a resistor between the load's drains and a gain stage at the loads' length | the edge is half the tail times the resistor, 41 to 62 mV over the corners; a mirror load swung too far to follow a 400 Mb/s clock. The sigma over 30 samples is 4 to 5 mV, against the plan's 2 mV, so the sampled extremes stand only about 3 mV inside the limits |
| Assert filter | | 0.7 uA into 128 fF of MIM, started and held at VSS | about 200 ns, 140 to 238 ns over the corners; starting at VSS sets IDLE at power-up and on waking |
| Detector and VCT string current | 60 uA | 66 uA at tt with the line idle | the tails set the detector's speed at ss_hot |
| Detector load on each pad | 30 fF | 56 to 59 fF (AC run, schematic) | the pair is 8 by 1 um for the window's sigma; behind about 26 ohm it costs under 2 ps |

Before the core was drawn, the comparator's own hysteresis, from `signoff sim signoff/silvar.toml comp` at each corner on the schematic (the comparator alone, driven about VCMREF), was 68.9 mV at tt, 76.3 mV at ss_cold, 75.9 mV at ss_hot, 58.4 mV at ff_cold and 39.6 mV at ff_hot. The gain, divider, cascode and test-slice figures in this section are from the last whole run on the schematic before the core was drawn, and the divider's resistance from an operating point of the resistor alone at tt; the output common mode's sigma is from `headroom` with a sampled row in a copy of the configuration, on the extracted core before and on the schematic after the CMFB change.

The design review table is in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`.
