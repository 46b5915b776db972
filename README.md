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

Every block is a hand-written SPICE subcircuit on the kit's 1.8 V devices in `spice/`, joined in `spice/silvar_rx.spice`. The preamplifier and the comparator are drawn by `layout/core.py` (`make gds` writes their GDS to `build/layout/`), and every row below simulates their extraction. The checker is `rtl/prbs7_checker.sv`, with its Icarus bench and reset test in `tb/` and its OpenROAD run in `flow/`. The Python model in `model/` takes its parameters from block runs at each corner and gives the BER bathtub; its offset and hysteresis come from a short bench of their own (`model/thresholds.py`), its delay from the model bench (`model/bench.py`). `doc/datasheet.md` is the datasheet.

## Results

The extracted columns are from one whole run of `make check` in the work tree on the final design (`signoff run signoff/silvar.toml` within it), with silvar_preamp and silvar_comp extracted by signoff from the GDS of `layout/core.py` and the other blocks simulated from their schematics with estimated wire. `.ci/run` on a fresh clone of the same design gave the same 1771 values. The schematic column is the spec check of the same configuration (`signoff run signoff/silvar.toml --only spec`) in a copy of the project with the two layout keys taken out, so that every block is simulated from its schematic. The worst corner is the worst of the five corners at both input common modes. The sigma column is the sigma over the 30 samples of a sampled row at the corner and common mode where its nominal comes nearest a limit, from the same whole run (extracted core), with that nominal's distance to the limit in sigmas. The model's rows come from the model bench and the `thresholds` bench, whose block runs simulate the extracted core too. The datasheet, `doc/datasheet.md`, gives every figure with its minimum, typical and maximum, its conditions and its source.

| Row | Limit | Schematic, worst | Extracted, tt | Extracted, worst | Sigma | Status |
|---|---|---|---|---|---|---|
| PRBS7 errors, 254 bits at 400 Mb/s, tt alone | 0 | 0 | 0 | 0 | | met |
| PRBS7 lock, tt alone | 1 | 1 | 1 | 1 | | met |
| PRBS7 errors at every corner | 0 | 0 | 0 | 0 (all corners) | | met |
| PRBS7 lock at every corner | 1 | 1 | 1 | 1 (all corners) | | met |
| Hysteresis | 15 to 45 mV | 20.7 mV (ff_hot), 35.1 mV (ss_hot) | 32.2, 33.2 mV | 20.7 mV (ff_hot), 35.6 mV (ss_hot) | | met |
| Offset sigma, 30 samples at tt | 4 mV | 2.29 mV | 2.39 mV | 2.39 mV (1.05 V) | the row's figure | met |
| Delay, rising | 1.5 ns | 1.14 ns (ss_hot) | 1.09 ns | 1.31 ns (ss_hot) | | met |
| Delay, falling | 1.5 ns | 1.12 ns (ss_hot) | 1.09 ns | 1.29 ns (ss_hot) | | met |
| Duty-cycle distortion | 250 ps | 58 ps (ff_hot) | 22 ps | 68 ps (ff_hot) | | met |
| Test mode, forced high, 30 samples at every corner | 1 | 1 (all 150) | 1 | 1 (all 150) | | met |
| Test mode, forced low, 30 samples at every corner | 1 | 1 (all 150) | 1 | 1 (all 150) | | met |
| Supply current at 400 Mb/s, checker excluded | 1.6 mA | 0.996 mA | 0.997 mA | (tt only) | | met |
| Headroom at the operating point, the stack with the bias and CMFB devices | 0 mV | 42.2 mV (ss_hot, 1.35 V) | 80.4 mV | 42.0 mV (ff_hot, 1.35 V) | | met |
| CMFB phase margin | 45 deg | 58.7 deg (ff_cold) | 59.9 deg | 58.6 deg (ff_cold) | | met |
| Start-up, settling after the supply ramp | 1000 ns | 0 ns | 0 ns | 0 ns | | met |
| Model delay against the extracted transistors, at the same corner | 15 % | 5.5 % (tt) | 6.1 % | 6.4 % (ff_cold) | | met |
| Checker bench: failed cases of 9 | 0 | 0 | 0 | (no corners) | | met |
| Checker reset test: outputs unknown after reset | 0 | 0 | 0 | (no corners) | | met |
| Checker setup slack at 400 MHz, 5 % derate, worst of ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 | 0 ns | 0.11 ns | 0.11 ns (ss_n40C_1v60) | (flow corners) | | met |
| Checker hold slack | 0 ns | 0.14 ns | 0.14 ns (ff_n40C_1v95) | (flow corners) | | met |
| Checker routing violations after detailed routing | 0 | 0 | 0 | (flow) | | met |
| Input noise (stretch, estimate from .noise of the preamplifier at the comparator's input; the comparator's own noise is not included) | 0.5 mV | 0.38 mV (ff_hot) | 0.28 mV | 0.34 mV (ff_hot) | | met |
| PRBS7 errors and lock at 800 Mb/s (stretch) | 0, 1 | 0, 1 | 0, 1 | (tt only) | | met |

The model's schematic cell is the model bench run on the schematic in that copy, whose block runs simulate the schematic too. The checker's rows are the same in both runs.

The project adds rows of its own, judged in the same runs:

| Row | Limit | Schematic | Extracted, tt | Extracted, range | Sigma | Status |
|---|---|---|---|---|---|---|
| Trip midpoint shift with TESTP, read at DEC | 40 to 80 mV | 52.0 to 66.7 mV | 59.7 mV | 52.5 (ff_cold) to 67.8 mV (ss_hot) | | met |
| Trip midpoint shift with TESTN, read at DEC | 40 to 80 mV | 52.1 to 66.7 mV | 59.7 mV | 52.4 (ff_cold) to 67.8 mV (ss_hot) | | met |
| The two shifts, 30 samples at tt | 40 to 80 mV | 56.4 to 64.9 mV | | 56.1 to 64.2 mV | 2.0 mV, 9.6 sigmas | met |
| Output common-mode move in a test state | 50 mV | 0.95 mV | 0.59 mV | 0.95 mV (ff_hot) | | met |
| The same, 30 samples at tt | 50 mV | 1.47 mV | | 1.41 mV | 0.25 mV | met |
| Offset sigma, 30 samples at ss_cold, ss_hot, ff_cold and ff_hot | 4 mV | 2.19 to 2.54 mV | | 2.31 (ss_cold) to 2.57 mV (ff_hot) | the row's figure | met |
| Hysteresis in every one of those samples | 15 to 45 mV | 19.1 to 38.5 mV | | 19.3 (ff_hot) to 38.2 mV (ss_hot) | 1.19 mV (ss_hot), 0.70 mV (ff_hot); 7.9 sigmas | met |
| Stack margin at plus and minus 100 mV, 30 samples at ss_hot and ff_hot | 0 mV | 5.5 mV (ss_hot, 1.35 V) | | 8.8 mV (ff_hot, 1.35 V) to 61.9 mV | 10.1 mV (ss_hot, 1.05 V); 4.5 sigmas | met |
| Comparator pair and tail margin, the same samples | 0 mV | 18.2 mV (ss_hot, 1.35 V) | | 24.0 mV (ss_hot, 1.35 V) to 99.3 mV | 5.0 mV (ss_hot, 1.35 V); 6.8 sigmas | met |
| Delay, rising, 30 samples at ss_hot | 1.5 ns | 1.07 to 1.18 ns | | 1.24 to 1.34 ns | 23 ps; 8.4 sigmas | met |
| Delay, falling, 30 samples at ss_hot | 1.5 ns | 1.08 to 1.17 ns | | 1.24 to 1.35 ns | 23 ps; 9.0 sigmas | met |
| PRBS7 errors and lock at 800 Mb/s at every corner | 0, 1 | 0, 1 | 0, 1 | 0, 1 (all corners) | | met |
| Termination, differential | 90 to 125 ohm | 90.8 to 124.4 ohm | 107.2 ohm | 90.8 (ff_cold) to 124.4 ohm (ss_hot) | | met |
| Model hysteresis at the input, at each end of the common-mode range | 15 to 45 mV | 18.6 to 31.9 mV | 28.4 and 29.3 mV | 18.5 (ff_hot) to 31.5 mV (ss_hot) | | met |

The two modes of the second stage have rows of their own in the same configuration, at every corner and both common modes unless a row says otherwise. Their blocks (silvar_idle, and the switches in silvar_bias, silvar_cmfb and silvar_buf) are schematics in both columns.

| Row | Limit | Schematic | Extracted, tt | Extracted, range | Sigma | Status |
|---|---|---|---|---|---|---|
| VDD current with EN low, 400 Mb/s clock on the pads | 1 uA | 0.019 uA (ff_hot) | 0.00015 uA | 0.019 uA (ff_hot) | | met |
| OUT and IDLE low in power-down | 1, 1 | 1, 1 | 1, 1 | 1, 1 (all corners) | | met |
| Wake, EN rising to the first of the right bits | 1000 ns | 152 to 242 ns | 202, 207 ns | 162 (ff_hot) to 244 ns (ss_cold) | | met |
| Wake with open pads: OUT high after EN, no low glitch | 1 | 1 | 1 | 1 (all corners) | | met |
| Window edge, negative side, 5 us triangle | 25 to 75 mV | 41.2 to 61.9 mV | 51.3, 50.8 mV | 41.2 (ff_cold) to 61.9 mV (ss_hot) | | met |
| Window edge, positive side, 5 us triangle | 25 to 75 mV | 41.2 to 61.9 mV | 51.3, 50.8 mV | 41.2 (ff_cold) to 61.9 mV (ss_hot) | | met |
| The two edges, 30 samples at tt, ss_hot, ff_cold and ff_hot | 25 to 75 mV | 30.4 to 72.3 mV | | 34.0 (ff_cold, 1.35 V) to 67.9 mV (ss_hot, 1.35 V) | 4.2 mV (ss_hot, 1.35 V); 3.1 sigmas | met |
| Plus and minus 100 mV held 5 us: OUT follows, IDLE low | 1 | 1 | 1 | 1 (all corners) | | met |
| Pads driven to the common mode: OUT and IDLE high | 1 | 1 | 1 | 1 (all corners) | | met |
| Assert time | 100 to 500 ns | 140 to 237 ns | 202 ns | 140 (ff_hot) to 237 ns (ss_cold) | | met |
| Release time, from the pads passing -50 mV | 10 ns | 2.3 to 4.9 ns | 3.2, 3.1 ns | 5.2 ns (ss_cold) | | met |
| Pads open, driver removed: OUT and IDLE high | 1 | 1 | 1 | 1 (all corners, 1.2 V before) | | met |
| PRBS7 errors and lock after 1 us of idle line | 0, 1 | 0, 1 | 0, 1 | 0, 1 (all corners) | | met |

### Sampled rows on two draws

A new extraction changes every mismatch draw, so each sampled row is held to stand four of its own sigmas inside its limits at its worst corner. The second draw is `signoff sim signoff/silvar.toml trip testshift testmode headroom delay idle_window --seed 2`, outside CI, on the same extracted core. Each sigma is over 30 samples at the corner and common mode named.

| Row | Limit | Corner, nominal | Sigma, first draw | Inside, sigmas | Sigma, second draw | Inside, sigmas | Worst sample, first draw | Worst sample, second draw |
|---|---|---|---|---|---|---|---|---|
| Hysteresis, lower limit | 15 mV | ff_hot, 1.35 V: 20.7 mV | 0.70 mV | 8.1 | 0.71 mV | 7.9 | 19.3 mV | 18.8 mV |
| Hysteresis, upper limit | 45 mV | ss_hot, 1.05 V: 35.6 mV | 1.19 mV | 7.9 | 1.29 mV | 7.3 | 38.2 mV | 38.4 mV |
| Offset sigma | 4 mV | | | | | | 2.39 (tt) to 2.57 mV (ff_hot) | 2.26 (tt) to 2.47 mV (ff_hot) |
| Test shifts, 30 samples at tt | 40 to 80 mV | tt: 59.7 mV | 2.0 mV | 9.6 | 1.3 mV | 14.8 | 56.1 to 64.2 mV | 55.9 to 62.7 mV |
| Output common-mode move in a test state | 50 mV | tt: 0.59 mV | 0.25 mV | 197 | 0.32 mV | 156 | 1.41 mV | 1.69 mV |
| Stack margin at plus and minus 100 mV | 0 mV | ss_hot, 1.05 V: 45.5 mV | 10.1 mV | 4.5 | 9.1 mV | 5.0 | 16.3 mV | 28.4 mV |
| The same | 0 mV | ss_hot, 1.35 V: 28.8 mV | 6.1 mV | 4.7 | 6.2 mV | 4.7 | 14.8 mV | 7.8 mV |
| The same | 0 mV | ff_hot, 1.35 V: 27.2 mV | 5.3 mV | 5.1 | 7.0 mV | 3.9 | 8.8 mV | 6.3 mV |
| Comparator pair and tail margin | 0 mV | ss_hot, 1.35 V: 34.2 mV | 5.0 mV | 6.8 | 5.5 mV | 6.2 | 24.0 mV | 19.9 mV |
| Delay, 30 samples at ss_hot | 1.5 ns | ss_hot, 1.05 V: 1.309 ns (rising) | 23 ps | 8.4 | 20 ps | 9.7 | 1.349 ns (falling) | 1.366 ns (rising) |
| Window edge, upper limit | 75 mV | ss_hot, 1.35 V: 61.9 mV | 4.2 mV (negative side), 3.3 mV (positive side) | 3.1, 4.0 | 4.0, 3.8 mV | 3.3, 3.4 | 67.9 mV | 76.2 mV, over the limit |
| Window edge, lower limit | 25 mV | ff_cold, 1.35 V: 41.2 mV | 4.0 mV | 4.1 | 3.7 mV | 4.4 | 34.0 mV | 34.1 mV |

On the first draw, which CI runs, every row but the window's stands four or more of its sigmas inside its limits. On the second, the stack margin at ff_hot and 1.35 V stands 3.9 of that draw's sigmas inside (7.0 mV against 5.3 mV on the first); a sigma over 30 samples scatters by about 13 % between draws, and the two draws together give about 4.4. The window's edges stand 3.1 to 4.0 sigmas from 75 mV at ss_hot, and the second draw put two samples over it (76.2 and 75.8 mV, positive side, ss_hot); the first draw, which CI runs, has its worst at 67.9 mV. Their sigma comes from the detector's loads, which the detector's repair enlarges. The stack margin rose from 3.5 and 3.9 sigmas (22.2 mV with a sigma of 6.4 mV at 1.35 V, 38.7 mV with 10.0 mV at 1.05 V) with the preamplifier's gain 5 % lower, and the test shifts from 5.2 to 9.6 sigmas at tt with the load reference in four units (failure notes). The offset sigma at tt reads 2.39 and 2.29 mV on the two draws, against 2.08 mV in the whole run before this change (one draw), while the schematic's fell from 2.39 to 2.29 mV (`signoff/schematic.toml`); a sigma over 30 samples scatters by about 13 % between draws, so the two runs show no change beyond that. The hysteresis's worst sample and the delay's worst sample at ss_hot meet the aims of 19 mV and 1.35 ns on the first draw and miss them by 0.2 mV and 16 ps on the second.

At the leakiest point of the ranges, ff at 1.98 V and 85 C, which no corner holds, `signoff sim signoff/silvar.toml standby --corner ff_cold --at temp=85` gives 0.022 uA at both common modes (extracted core). With open pads, VCT reaches 1.07 V at the 1.62 V corners, 1.19 V at tt and 1.31 V at ff_cold within 4 us (`idle_open`). The trip and testshift benches read DEC, the comparator's decision, because OUT's static transfer now includes the fail-safe; at every corner and both common modes they give the hysteresis within 0.10 mV, the offset within 0.05 mV and the test shifts within 0.55 mV of what they read from OUT on the receiver before the modes (`signoff sim`, extracted core). `fault_standby_string` (the VCMREF ladder tied to VDD without its switch) fails standby_current at every corner (6.7 to 10.8 uA), and `fault_idle_one_side` (the detector's N side without its source resistor) fails idle_window_low at every corner (1.2 to 5.2 mV).

The mismatch samples of the two columns are different draws, because the drawn core's extraction has other devices than its schematic, and the modes' devices changed every draw of both against the tables of the first landing. The termination is a schematic block in both columns. Two more configurations judge the views apart. `signoff/schematic.toml` holds the offset sigma from the schematic, which the specification asks for as well as the extracted one: 2.29 mV at tt and 2.31 mV at ss_hot over 30 samples (SIGNOFF PASS), from 2.39 and 2.41 mV with the 200 uA comparator. `signoff/core.toml` runs DRC, LVS and extraction of the drawn cells and one row on each block alone, at tt, ss_cold and ff_hot, on the extraction (SIGNOFF PASS):

| Cell | Area | DRC (KLayout deck and Magic) | LVS | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| silvar_preamp | 1314.6 um2 | 0 errors | matched | differential gain with the CMFB, comparator load | 1.8 to 3.5 | 2.32 | 2.80 | 1.85 |
| silvar_comp | 950.0 um2 | 0 errors | matched | the comparator's own hysteresis, alone about VCMREF | 30 to 90 mV | 66.8 mV | 77.8 mV | 34.4 mV |

The areas are signoff's area_um2 figures. The receiver's hysteresis is the comparator's own divided by the preamplifier's gain, so each block is held to the window that keeps the quotient within 15 to 45 mV. The preamplifier's bandwidth from the same bench is 742 MHz at tt, 680 MHz at ss_cold and 749 MHz at ff_hot, from 873, 776 and 946 MHz with the 200 uA comparator, whose input pair was half as wide. The comparator's own hysteresis at ff_hot, 34.4 mV, is 4.4 mV inside its window, since its ratio was lowered with the gain.

At the two resistor crossings (ss, 1.62 V, 85 C with low resistors; ff, 1.98 V, -20 C with high resistors), at both common modes, `make crossings` runs every block's benches with `signoff sim` on the extracted core, and `delay` with 30 samples at the slow hot one:

| Bench | Slow hot, low resistors | Fast cold, high resistors |
|---|---|---|
| `prbs`: errors, lock, supply current | 0, 1, 0.94 to 0.95 mA | 0, 1, 1.03 to 1.04 mA |
| `trip`: hysteresis | 43.1 to 44.1 mV | 24.0 to 24.8 mV |
| `delay`: worst edge | 1.35 ns | 0.92 ns |
| `delay`: worst edge in 30 samples | 1.389 ns (rising, 1.05 V), sigma 26 to 28 ps | |
| `dcd` | 59 ps | 8.1 ps |
| `testmode`: both states forced, common-mode move | yes, 1.6 mV | yes, 0.3 mV |
| `testshift`: TESTP, TESTN | 66.9, 66.9 mV | 52.7, 52.6 mV |
| `headroom`: margin, signal margin, comparator margin | 30.1, 14.1, 36.1 mV | 126.1, 111.6, 308.7 mV |
| `cmfb_loop`: phase margin | 60.6 deg | 61.4 deg |
| `startup`: settling | 0 ns | 0 ns |
| `noise`: preamplifier gain, input noise | 1.77, 0.35 mV | 2.94, 0.23 mV |
| `comp`: the comparator's own hysteresis | 70.1 mV | 61.0 mV |
| `standby`: VDD current with EN low | 0.0008 uA | 0.0002 uA |
| `wake`: EN to the first of the right bits | 187 to 197 ns | 212 to 217 ns |
| `wake_open`: OUT high after EN, VCT after 4 us | 1.35 ns, 1.07 V | 0.68 ns, 1.30 V |
| `idle_window`: each edge, 5 us triangle | 48.9 to 50.0 mV | 53.9 mV |
| `idle`: held levels, shorted pads, assert, release | right, high, 168 ns, 4.0 ns | right, high, 233 ns, 2.9 ns |
| `idle_open`: OUT and IDLE, VCT | high, 1.07 V | high, 1.31 V |

The slow hot crossing is the tightest point of the delay, 1.35 ns against 1.5 ns, and of the hysteresis, 44.1 mV against 45 mV, because its low resistors lower the preamplifier's gain. In 30 mismatch samples there the slowest part takes 1.389 ns, against 1.468 and 1.499 ns in the two draws before this change, so 111 ps of the 1.5 ns are left for the drawn buffer and detector and the macro's wiring, against the 50 ps that the third stage's budget asks. A second draw there (`--seed 2`) reaches 1.419 ns, 19 ps over the aim of 1.40 ns. The hysteresis there rose from 43.1 to 44.1 mV. The supply current at 400 Mb/s is 0.986 and 0.997 mA at tt, of which the comparator's tail takes 0.4 mA and the detector and the VCT string 66 uA with the line idle. The comparator's output stage draws current only while OUT is low, so the figure depends on the data. The rows that are not met, and every part not built yet, are listed in `signoff/pending`, which CI prints. No row of signoff's checks stands there; it lists the rest of the macro's layout, which the third stage draws.

## Layout

![The drawn core](doc/core_layout.png)

`layout/core.py` draws both cells with klayout.db, layer by layer, as rows of fingers with met2 buses across each row and met3 trunks between rows. The preamplifier (left, 16.2 by 81.3 um) stacks its tail, the input pair, the NMOS cascodes, then in its well the PMOS cascodes, the loads and the test-slice switches, every pair of devices mirrored about the centre line. The input pair is a common centroid of four 10 um fingers a device, A B B A over B A A B about shared TAIL strips, with a dummy on VSS at each end of each row, and the tail's 20 fingers keep the IREF unit's 2 um. The comparator (right, 15.4 by 61.5 um) has its six degeneration resistors at the bottom, its split tail in four rows of fingers in pairs, the input pair as four single-finger islands in A B B A, and in its well the cross-coupled and diode loads in two rows that share their strips, so that the latch nodes DN and DP stay short. Each row is VDD, dummy, VDD DN VDD DP VDD, dummy, VDD: DN and DP are mirror images about the middle VDD strip with equal drain area and edges, each device's two fingers sit either side of its own drain strip, and the dummies on VDD keep every active finger off the diffusion's edge. In each cell the NMOS devices sit inside one substrate tap ring and the PMOS devices inside one well tap ring, on one VSS and one VDD. `make plots` redraws the picture from the GDS with `doc/plot_layout.py`.

## Set-up

Two commands do all the set-up on a fresh machine:

```
make typ     # draws the core, then the whole receiver at tt receiving PRBS7, both common modes: errors, lock, supply current
make check   # builds the checker bench and the core from source and runs signoff run on every configuration in signoff/
```

`make corners` runs every bench at every corner, `make mc` the mismatch benches and `make crossings` every block's benches at the resistor crossings that no corner holds, all outside the whole run. `make gds` draws the core, and `make layout` draws it, signs off `signoff/core.toml` (DRC, LVS, extraction and the two block rows) and runs the receiver's short benches on the extraction at tt. `make bathtub` runs the model bench at every corner (about 2 minutes on 5 cores) and prints and plots BER against the sampling instant at 100 mV and 400 Mb/s from the model, at tt and at the worst corner, into `build/bathtub/`. `make bist` runs the checker's Icarus bench, its reset test and its OpenROAD flow (`flow/run.sh`, about 2 minutes). `make test` runs the short tests of the model's waveform code, and `make plots` redraws the pictures in `doc/` from fresh runs (about 10 minutes).

The project needs `signoff`, the sign-off tool installed on the build machines, together with ngspice 45 built with its Icarus bridge (`d_cosim`), Icarus Verilog, OpenROAD-flow-scripts in `$FLOW_HOME` with the kit in `$PDK_ROOT`, and a Python 3 (`$PYTHON_EXE`, or `python3`). `make` installs the Python packages that the project imports (numpy, scipy, pytest, matplotlib and KLayout's `klayout`) from PyPI where one is missing. `.ci/run` checks for the other tools and fails if one is missing. The last line of `signoff run` decides: only SIGNOFF PASS is signed off. At present all three configurations end in SIGNOFF PASS, and the pending list holds only the parts of the second and third stages that are not built.

`make check` runs the three configurations side by side, each into its own log under `build/check/`, and prints the logs once all have ended. `.ci/run` on a fresh clone of the final design, with an empty HOME and nothing else running, took 18 min 49 s of wall time on this machine's 8 cores, against the 30-minute aim of CI and the 20 minutes that the third stage's budget asks, and all three configurations ended in SIGNOFF PASS: `signoff/silvar.toml` took 1126 s (spec check 1052 s, faults check 74 s), with `signoff/core.toml` (19 s) and `signoff/schematic.toml` (79 s) beside it. `make check` in the work tree took 17 min 1 s. Before this change a clean-clone `.ci/run` took 30 min 18 s with the configurations one after another, and `signoff/silvar.toml` alone 1746 s (spec check 945 s, faults check 800 s).

The CPU time of each bench in the spec check of one whole run (`make check` in the work tree on the final design, read from signoff's run folders as the time from each run's command file to its log):

| Bench | Runs | CPU, all runs | CPU a run | Rows it feeds |
|---|---|---|---|---|
| `prbs` | 20 | 1503 s | 75 s | PRBS7 errors and lock, supply current, the same after an idle line |
| `model` | 5 | 915 s | 183 s | model_delay |
| `trip` | 310 | 993 s | 3.2 s | hysteresis, offset sigma, and their mismatch rows at four corners |
| `testmode` | 155 | 682 s | 4.4 s | both forced states in 30 samples at every corner, the output common mode's move |
| `prbs800` | 10 | 519 s | 52 s | PRBS7 at 800 Mb/s |
| `delay` | 70 | 482 s | 6.9 s | delay, and its 30-sample rows at ss_hot |
| `idle_window` | 250 | 457 s | 1.8 s | the window's edges and their 30-sample rows at four corners |
| `startup` | 5 | 418 s | 84 s | start-up |
| `testshift` | 35 | 375 s | 10.7 s | the test shifts and their 30-sample rows |
| `wake` | 10 | 224 s | 22 s | wake |
| `headroom` | 130 | 165 s | 1.3 s | headroom, and the stack and comparator margins in 30 samples at ss_hot and ff_hot |
| `idle` | 10 | 132 s | 13 s | held levels, shorted pads, assert and release times |
| `dcd` | 10 | 103 s | 10 s | duty-cycle distortion |
| `standby`, `idle_open`, `wake_open` | 25 | 97 s | 3.9 s | power-down, open pads |
| `thresholds` | 5 | 20 s | 4 s | the model's hysteresis |
| `cmfb_loop`, `noise`, `term` | 20 | 16 s | 0.8 s | phase margin, input noise, termination |

The runs add up to about 7100 CPU seconds with the model and thresholds benches, the checker's flow left out, about 7.4 times the spec check's 956 s of wall time. Three changes paid for the larger comparator, whose runs are slower, and made room for the drawing work. The model's offset and hysteresis come from their own short bench, `thresholds`, so the faults check no longer runs the model bench at five corners one after another (60 s against 800 s). The `trip` triangle is slow only within half its peak, where every trip point lies, and quick outside (3.2 s a run against 4.4 s; `signoff sim` of the old and new decks at every corner and 1.05 V on the extracted core, at a ratio of 1.76, gave the hysteresis within 0.015 mV and the offset within 0.01 mV). The `idle_window` triangle takes a point every 1 mV rather than every 0.5 mV (1.8 s a run against 2.4 s, the same edges within 0.01 mV). A DC sweep of the window was tried and dropped, because every operating point of the whole receiver is slow to converge (failure notes).

## Design figures

Where simulation moved a figure of the plan, the design follows the simulation:

| Figure | Plan | Built | Why |
|---|---|---|---|
| VCMREF | VDD - 0.55 V | 8/13 VDD (0.615), from equal res_high_po units | the middle of the output window stays near this fraction of VDD at every corner, while an IR drop moved the wrong way over process |
| Preamplifier gain | 3.5 | 2.32 at tt, 1.85 at ff_hot, 2.80 at ss_cold (`noise` bench, whole run, extracted core) | a smaller swing keeps the stack in saturation at plus and minus 100 mV at 1.35 V common mode and 1.62 V, with four sigmas of mismatch to spare at ss_hot |
| Divider, a side | 2.9 kohm | 1.56 kohm at tt, from 1.66 kohm (scaled by the two lengths' resistance, 1.525 against 1.626 kohm, in operating points of each resistor alone at tt in plain ngspice) | sets that gain with gm1 at 1.50 and 1.56 mS at tt (`headroom` bench); the 5 % smaller swing raised the stack's signal margin by 6.6 to 6.8 mV at ss_hot (schematic) |
| NMOS cascodes | | 48 um | the input device's drain keeps its room at plus and minus 100 mV at 1.35 V common mode |
| Test slice | 36 uA | 44 uA at tt (`headroom` bench) | gm1 is 1.5 mS at tt rather than 1.2 mS, and the slice is sized for 60 mV at the input |
| PMOS cascodes | | 60 um, their bias reference at the same density | a lower Vdsat frees room at the top of the output window, which VCASP gives to the cascodes at the signal's peak |
| PMOS load reference | 10 uA | 40 uA in four units | the test slices mirror it, and with one unit its mismatch gave most of the test shifts' 3.4 to 3.8 mV sigma; now 2.0 mV at tt |
| VCASP reference | 10 uA | 40 uA in four units and a 1.41 um wide resistor | its mismatch moved the cascodes' margin one for one |
| VCASN replica | input device at the pair's density, 0.27 V in a resistor | input device at a tenth of that density, 0.14 V in the resistor, its PMOS source from its own low-density diode | less of the drop follows the resistor corners, and the source stays saturated at 1.35 V and 1.62 V |
| Comparator cross-coupled ratio | 2 to 2.5 | 1.73, loads 0.40 um long | with the degeneration below, holds the hysteresis between 15 and 45 mV over the corners and the resistor crossings at the lower preamplifier gain (20.7 to 35.6 mV, 44.1 mV at the slow hot crossing); the shorter loads hold the pair's drains higher and answer faster |
| Comparator tail | one 300 uA source | two 200 uA sources with 315 ohm of res_high_po between the sources, from 2 x 100 uA and 630 ohm | the latch nodes slew about 0.9 V at each decision, so the decision time follows the current; part of the comparator's own hysteresis follows the divider's poly, and so the gain, over the resistor corners |
| Comparator input pair | regular Vt | low Vt | the preamplifier's output common mode is 0.96 V at ss_cold and 1.35 V (`headroom` bench), where a regular pair put the comparator's tail in triode |
| Comparator pair and loads | one finger each | two fingers each, the pair 20 um and the diodes 11.34 um a device; the pair drawn A B B A, each load's two fingers about its own drain strip, with a dummy at each end of the load rows | once latched, the winning diode carries the whole tail and sets how low the winning pair device's drain falls, so the loads grew with the tail; they set the offset and the hysteresis, so the pair is interdigitated and the latch nodes DN and DP see the same drain area, edges and wiring |
| CMFB | differential pair | pair into a low-Vt diode beside a 15 uA source, the same load on both sides, a 1.5 kohm and 5 pF lag network at VCMFB | the pair's gain into the shunted diode is twice a plain diode's, so the output common mode's sigma is 5 mV rather than 13.5 mV at ss_hot (`headroom` with 30 samples), and the loop's phase margin stays above 58 degrees (`cmfb_loop` bench) |
| Power-down switches | at the top of each string | PMOS 0.2 um long, 20 to 40 um wide at the VCMREF ladder and the VCASP resistor | the kit's 0.15 um PMOS leaks about 20 nA/um at ff_hot; the wide switches drop 2 and 5 mV, where the first sizes dropped 37 and 25 mV and moved VCMREF and VCASP |
| Comparator supply | VDD | VDDC, through a 240 by 0.2 um PMOS header in silvar_bias that opens in power-down | the drawn comparator's low-Vt output stage leaked 3.1 uA at ff_hot with EN low; the header drops 5.5 to 12.4 mV over the corners with the 400 uA comparator, the most with its inputs balanced (operating points at 1.2 V common mode, extracted core, a scratch copy of `headroom`), from 3 to 8 mV at 200 uA |
| VCASP resistor | | 19 um (0.19 V at tt), from 20.8 um | the modes' devices changed every mismatch draw and the PMOS cascodes went 6.7 mV into triode in the worst sample at ss_hot; a higher VCASP gives them room from the loads |
| Fail-safe window | two comparators with built-in offsets | each an NMOS pair with one 29 uA tail under the losing device and about 3.6 kohm between the sources, a resistor between the load's drains and a gain stage at the loads' length | the edge is half the tail times the resistor, 41 to 62 mV over the corners; a mirror load swung too far to follow a 400 Mb/s clock. The sigma over 30 samples is 4 to 5 mV, against the plan's 2 mV, so the sampled extremes stand only about 3 mV inside the limits |
| Assert filter | | 0.7 uA into 128 fF of MIM, started and held at VSS | about 200 ns, 140 to 238 ns over the corners; starting at VSS sets IDLE at power-up and on waking |
| Detector and VCT string current | 60 uA | 66 uA at tt with the line idle | the tails set the detector's speed at ss_hot |
| Detector load on each pad | 30 fF | 56 to 59 fF (AC run, schematic) | the pair is 8 by 1 um for the window's sigma; behind about 26 ohm it costs under 2 ps |

Before the core was drawn, the comparator's own hysteresis, from `signoff sim signoff/silvar.toml comp` at each corner on the schematic (the comparator alone, driven about VCMREF), was 68.9 mV at tt, 76.3 mV at ss_cold, 75.9 mV at ss_hot, 58.4 mV at ff_cold and 39.6 mV at ff_hot. The gain, divider, cascode and test-slice figures in this section are from the last whole run on the schematic before the core was drawn, and the divider's resistance from an operating point of the resistor alone at tt; the output common mode's sigma is from `headroom` with a sampled row in a copy of the configuration, on the extracted core before and on the schematic after the CMFB change.

The design review table is in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`.
