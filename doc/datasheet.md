# Silvar LVDS receiver

Silvar is an LVDS receiver hard macro for a SKY130 image sensor. It carries the master clock and the configuration link from the camera host, and receives 400 Mb/s from a 100 mV differential input with no trim over 1.62 to 1.98 V, -20 to 85 C and 1.05 to 1.35 V of input common mode. The line is terminated on chip by 107 ohm with a centre tap (schematic, tt). A telescopic cascode preamplifier with common-mode feedback amplifies the input 2.3 times, and a continuous-time comparator with 32 to 33 mV of input-referred hysteresis decides the bit (extracted, tt, from the table below). A two-stage buffer, OUT = EN and (DEC or IDLE), drives OUT into the chip's logic, where a PRBS7 checker counts errors for built-in test. Two test pins force the output through the preamplifier, so a production tester with a DC source and a slow clock can prove the gain path. EN powers the macro down to nanoamps, and a fail-safe detector on the pads holds OUT high, and raises IDLE, while the line carries no signal.

```
 PAD_P --+---------------+      +----------------+
         | silvar_term   +----->| silvar_preamp  |==OUTP/OUTN==> silvar_comp --DEC--> silvar_buf --> OUT --> prbs7_checker
         | 2 x 53.6 ohm  |      | telescopic     |<--VCMFB-- silvar_cmfb                  ^ IDLE    ^ EN
 PAD_N --+------+--------+      +----------------+                                        |
         |      |VCT                 ^ TESTP, TESTN                                       |
         +------+------------------> silvar_idle (window on the pads, VCT string, filter) -+--> IDLE
                +--> silvar_bias <-- IREF 10 uA, EN (every bias line to its off rail, comparator supply switched)
```
Every circuit uses the kit's 1.8 V devices on one supply. The preamplifier and the comparator are drawn (1314.6 and 950.0 um2, the area figures of `signoff run signoff/core.toml`), and every figure marked extracted below simulates their extraction with the termination, bias, CMFB, fail-safe detector and buffer from their schematics and estimated wire between the blocks.

## Pins

| Pin | Direction | Use |
|---|---|---|
| PAD_P, PAD_N | in | LVDS pair from the pads, 1.05 to 1.35 V common mode, 100 mV differential or more |
| VCT | inout | centre tap of the termination. Connect a capacitor to VSS (the benches use 10 pF). It also senses the input common mode for the preamplifier's cascode bias |
| OUT | out | CMOS data, high when V(PAD_P) > V(PAD_N). Drives one flip-flop and its wire (the benches load it with sky130_fd_sc_hd__dfxtp_1 and 5 fF) |
| TESTP | in | CMOS, active high: forces OUT high through the preamplifier. Low in normal operation |
| TESTN | in | CMOS, active high: forces OUT low through the preamplifier. Low in normal operation, never high with TESTP |
| EN | in | CMOS, high to receive. Low powers the macro down: OUT and IDLE low, the termination stays |
| IDLE | out | CMOS, high while the fail-safe holds OUT high because the input has stayed inside the window for the assert time. Low in power-down and while TESTP or TESTN is high |
| IREF | in | 10 uA reference current into the macro, which sinks it in a diode-connected NMOS at about 0.7 V. In power-down a switch sinks it to VSS, so a reference that keeps running is harmless |
| VDD, VSS | supply | 1.62 to 1.98 V |

The checker is separate logic in sky130_fd_sc_hd, clocked by the receive clock:

| Port | Direction | Use |
|---|---|---|
| clk | in | receive bit clock, 400 MHz |
| rst_n | in | asynchronous active-low reset, released on clk |
| hold | in | synchronous to clk: freezes the lock flag, the count and the pending error, so a result can be read after the pattern ends |
| data | in | OUT, sampled by the checker's first flip-flop |
| locked | out | high once 16 predictions in a row have matched, low again after 8 errors in one block of 32 bits |
| errors[7:0] | out | line errors since reset, saturating at 255 |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.80 | 1.98 | V |
| Temperature | -20 | 27 | 85 | C |
| Input common mode | 1.05 | | 1.35 | V |
| Input differential, each way | 100 | | | mV |
| Data rate | | 400 | | Mb/s |
| Source impedance, each pad | | 50 | | ohm |
| IREF | | 10 | | uA |

The five corners of every run are tt (1.80 V, 27 C), ss_cold (1.62 V, -20 C, high resistors and capacitors), ss_hot (1.62 V, 85 C, high), ff_cold (1.98 V, -20 C, low) and ff_hot (1.62 V, 85 C, low). Each corner is run at both ends of the common-mode range unless a row says otherwise.

## Characteristics

Min and max are over the five corners and both common modes, and typ is tt (both common modes where two values are given). The source says which view made each figure:

- extracted: the whole `signoff run signoff/silvar.toml` of `make check`, with silvar_preamp and silvar_comp extracted from the GDS of `layout/core.py`;
- schematic: the spec check of the same configuration in a copy of the project with the two layout keys taken out, so that every block is simulated from its schematic, or, for the offset sigma, `signoff run signoff/schematic.toml`;
- model: the model bench (`model`) in the same whole run, one run a corner, from block runs on the extracted core;
- block: `signoff run signoff/core.toml`, each drawn block alone on its extraction, at tt, ss_cold and ff_hot.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| PRBS7 bit errors | 254 bits at 400 Mb/s, 100 mV | | 0 | 0 | bits | extracted, every corner |
| Checker lock at the end of the PRBS7 run | as above, lock within 40 bits | 1 | 1 | | | extracted, every corner |
| PRBS7 bit errors at 800 Mb/s | 254 bits, 100 mV, lock within 40 bits | | 0 | 0 | bits | extracted, every corner |
| Hysteresis, input-referred | slow triangle, read at DEC | 20.7 (ff_hot) | 33.2, 32.2 | 35.6 (ss_hot) | mV | extracted |
| Hysteresis, in every mismatch sample | 30 samples at ss_cold, ss_hot, ff_cold, ff_hot; sigma 0.70 to 1.37 mV | 19.3 | | 38.2 | mV | extracted |
| Hysteresis, model | comparator's own over the preamplifier's gain | 18.5 (ff_hot) | 28.4, 29.3 | 31.5 (ss_hot) | mV | model |
| Offset sigma | 30 samples at tt | | 2.39, 2.38 | | mV | extracted |
| Offset sigma | 30 samples at tt and ss_hot | | 2.29, 2.26 | 2.31 (ss_hot) | mV | schematic |
| Offset sigma, other corners | 30 samples at each | 2.31 (ss_cold) | | 2.57 (ff_hot) | mV | extracted |
| Propagation delay, rising | 100 mV step after a settled state, pads to OUT at VDD/2 | 0.91 (ff_cold) | 1.09, 1.08 | 1.31 (ss_hot) | ns | extracted |
| Propagation delay, falling | as above | 0.90 (ff_cold) | 1.09, 1.07 | 1.29 (ss_hot) | ns | extracted |
| Propagation delay, in every mismatch sample | 30 samples at ss_hot, rising and falling; sigma 22 to 23 ps | 1.24 | | 1.35 | ns | extracted |
| Propagation delay, model | as above | 0.85 (ff_cold) | 1.01 to 1.05 | 1.28 (ss_hot) | ns | model |
| Model delay against the transistors | each edge, both common modes | 4.0 (ff_hot) | 6.1 | 6.4 (ff_cold) | % | model and extracted |
| Duty-cycle distortion | 1010 at 400 Mb/s, 100 mV, nominal at the five corners, without mismatch | 11 (ff_cold) | 22, 20 | 68 (ff_hot) | ps | extracted |
| Eye width at BER 1e-12 | 100 mV, 400 Mb/s, PRBS7 | 2427 (ss_cold) | 2467 | | ps | model |
| Input noise, rms | estimate from .noise of the preamplifier at the comparator's input | 0.22 (ss_cold) | 0.28 | 0.34 (ff_hot) | mV | extracted |
| Supply current | 400 Mb/s PRBS7, checker excluded, tt only | | 0.986, 0.997 | | mA | extracted |
| Termination, differential | | 90.8 (ff_cold) | 107.2 | 124.4 (ss_hot) | ohm | schematic |
| Trip shift with TESTP, with TESTN | pads shorted, read at DEC | 52.4 (ff_cold) | 59.7, 59.7 | 67.8 (ss_hot) | mV | extracted |
| The same in every mismatch sample | 30 samples at tt; sigma 2.0 mV | 56.1 | | 64.2 | mV | extracted |
| Output common-mode move in a test state | | 0.53 (ff_cold) | 0.59 | 0.95 (ff_hot) | mV | extracted |
| Headroom, smallest Vds - Vdsat | operating point, the stack with the bias and CMFB devices | 42.0 (ff_hot, 1.35 V) | 83.3, 80.4 | | mV | extracted |
| Stack margin at plus and minus 100 mV, in every mismatch sample | 30 samples at ss_hot and ff_hot; sigma 5.3 to 10.1 mV | 8.8 (ff_hot, 1.35 V) | | 61.9 | mV | extracted |
| Comparator pair and tail margin, in every mismatch sample | as above; sigma 4.9 to 5.1 mV | 24.0 (ss_hot, 1.35 V) | | 99.3 | mV | extracted |
| CMFB loop phase margin | | 58.6 (ff_cold) | 59.9, 62.6 | 68.9 (ss_cold) | deg | extracted |
| Start-up, settling after the supply ramp | VDD and IREF from zero in 1 us | | 0 | 0 | ns | extracted |
| Preamplifier gain with its CMFB | comparator load | 1.85 (ff_hot) | 2.32 | 2.80 (ss_cold) | | block |
| Preamplifier bandwidth | as above | 680 (ss_cold) | 742 | 749 (ff_hot) | MHz | block |
| Comparator's own hysteresis | alone, about VCMREF | 34.4 (ff_hot) | 66.8 | 77.8 (ss_cold) | mV | block |

At the two resistor crossings that no corner holds, every bench that `make crossings` runs, run with `signoff sim` on the extracted core, gives 0 errors with lock, hysteresis 24.0 to 44.1 mV and a worst delay of 1.35 ns (ss at 1.62 V and 85 C with low resistors). In 30 mismatch samples there the slowest part takes 1.389 ns, and 1.419 ns in a second draw of samples (`--seed 2`). The hysteresis of 44.1 mV there is the figure of the design closest to its limit. The README lists every bench there.

## Power-down and fail-safe

EN low powers the macro down for the sensor's standby. A switch sinks IREF to VSS, so every NMOS current source stops, and VBP, VCMFB and VCASP go to VDD and VCASN to VSS, so that no bias line floats. Every resistor string to VDD (the VCMREF ladder, the VCASP resistor and the VCT string) and the VCASN replica's drain are opened at the top, and a header in silvar_bias cuts the comparator's supply, because its low-Vt output stage would otherwise leak several microamps at ff_hot. OUT and IDLE are held low. The termination is passive and stays, so the host's driver still sees about 107 ohm. Raising EN is the start-up with the supply already up.

The fail-safe defines OUT while the line carries no signal: a host that is off or unplugged (the termination then holds both pads at VCT), a driver that idles at zero differential, or shorted pads. silvar_idle watches the pads with two comparators, one for each polarity. Each is an NMOS pair with its tail under one device and a resistor between the sources, so its drain currents balance where the input is half the tail current times the resistor, about 50 mV, whatever the pair's transconductance. While both sides are inside, a 0.7 uA sink runs a 128 fF capacitor down, and IDLE rises when it passes an inverter's threshold, about 200 ns later. The first excursion outside the window charges the capacitor back at once and releases IDLE within a few nanoseconds, so data after an idle spell is received from its second or third bit. The capacitor starts at VSS and is held there in power-down, so IDLE is set at power-up and on waking, and OUT is defined from the first moment even on an open line whose VCT is still charging. While TESTP or TESTN is high, IDLE is held low, so the test mode still forces both states with the pads shorted. VCT has its own string of three 100 kohm units to 2/3 VDD (67 kohm Thevenin), so open pads settle inside the input common-mode range.

A line that idles at a logic level (plus or minus 100 mV held) is data, not an idle line: OUT follows it and IDLE stays low. During data the input passes through the window only at each edge, far shorter than the assert time, so a 400 Mb/s clock never asserts IDLE. A slow ramp is different: it spends longer than the assert time inside the window, so OUT's static transfer includes the fail-safe, and OUT rises at the window's edge rather than at the comparator's trip point. The hysteresis, offset and test-shift figures above are therefore read at DEC, the comparator's decision.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| VDD current with EN low | 400 Mb/s clock on the pads, IREF from its own supply | | 0.00015 | 0.019 (ff_hot) | uA | extracted |
| The same at ff, 1.98 V, 85 C | by hand, not a corner | | | 0.022 | uA | extracted |
| OUT and IDLE in power-down | as above | | low | | | extracted, every corner |
| Wake, EN rising to the first of a run of right bits | 400 Mb/s clock on the pads | 162 (ff_hot) | 202, 207 | 244 (ss_cold) | ns | extracted |
| Wake with open pads after a long standby | OUT high after EN rises, never below VDD/2 after it | 0.68 (ff_cold) | 0.93 | 1.39 (ss_cold) | ns | extracted |
| Window edge where IDLE may assert, each polarity | 5 us triangle, read at the detector's gain stages | 41.2 (ff_cold) | 51.3, 50.8 | 61.9 (ss_hot) | mV | extracted |
| Window edge in every mismatch sample | 30 samples at tt, ss_hot, ff_cold and ff_hot; sigma 3.0 to 4.2 mV | 34.0 (ff_cold) | | 67.9 (ss_hot) | mV | extracted |
| Window edge where IDLE releases | as above | 41.9 (ff_cold) | 52.1, 51.7 | 62.8 (ss_hot) | mV | extracted |
| Assert time | driver idling at the common mode, or pads open | 140 (ff_hot) | 202 | 237 (ss_cold) | ns | extracted |
| Release time | pads passing -50 mV to IDLE falling | 2.4 (ff_cold) | 3.2, 3.1 | 5.2 (ss_cold) | ns | extracted |
| VCT with open pads, 4 us after the driver is removed | | 1.07 (1.62 V corners) | 1.19 | 1.31 (ff_cold) | V | extracted |
| OUT and IDLE with open pads, or pads shorted at 1.05 and 1.35 V | after the assert time | | high | | | extracted, every corner |
| PRBS7 errors after 1 us of idle line | 254 bits at 400 Mb/s, lock within 40 bits | | 0 | 0 | bits | extracted, every corner |
| Detector and VCT string current | line idle, tt | | 66 | | uA | schematic |
| Load of the detector on each pad | AC at 100 MHz | 56 | 57 | 59 | fF | schematic |

The extracted figures are from the whole run, on the extracted core with the termination, bias, CMFB, detector and buffer from their schematics. The two schematic figures are an operating point and an AC run of the detector alone. The modes cost 7 to 11 ps of delay at ss_hot and 8 ps at the slow hot resistor crossing, and 71 uA of supply current at 400 Mb/s (tt), in the whole run before the comparator was sped up. Outside CI, `signoff sim signoff/silvar.toml idle --corner ff_hot,ss_cold --samples 30` (extracted core, 1.2 V common mode) gives an assert time of 123 to 260 ns and a release time of 2.7 to 5.1 ns over the 60 samples, with OUT right for the held levels and the idle line in every one.

## Test procedure for a production tester

The test mode checks the gain path and screens a large offset with DC levels alone.

1. Short PAD_P and PAD_N together and hold them at 1.2 V. Keep IREF at 10 uA, EN high and VDD in range.
2. With both test pins low, wait 0.5 us. OUT and IDLE must be high: the fail-safe has seen an idle line.
3. Raise TESTN. OUT must go low and stay low, and IDLE must go low.
4. Lower TESTN and raise TESTP. OUT must go high.
5. Lower TESTP and raise TESTN again. OUT must go low.

Step 2 screens the detector with the same fixture. Each pin steers a slice of one preamplifier load into the other output, so its current is worth about 60 mV at the input (52.4 to 67.8 mV over the corners). A part passes only if both states are forced, so a dead gain path or an offset large enough to defeat either polarity fails. Credit a state only when OUT was at the other level just before it, because a state left over from the previous step would otherwise pass for a forced one. Each state needs well under a microsecond on the receiver (the `testmode` bench holds each for 60 ns), so the tester's slow clock sets the time. Both forced states held in every one of 30 mismatch samples at each of the five corners (extracted).

## The checker

The checker predicts PRBS7 (x^7 + x^6 + 1) from 7 received bits, never from seven zeros, since PRBS7 has at most six zeros in a row and an all-zero seed means a dead line. It locks after 16 matching predictions and then runs from its own register, so each line error counts once. Eight errors in one block of 32 bits mean a slip rather than line errors, so lock drops and the checker seeds again without clearing the count. The count saturates at 255. Raise hold after the last bit of interest to keep lock and the count while the pattern stops.

The checker registers data and hold as they enter, compares each bit on the next clock and decides it on the one after. locked therefore changes two clocks after the bit that sets it is sampled, and errors three clocks after. It meets 400 MHz at both slow Liberty corners with the 5 % derate.

| Figure | Value | Source |
|---|---|---|
| Self-checking bench against its model | 0 of 9 cases failed | `make -s checker_bench` in the whole run |
| Outputs unknown after reset | 0 | `make -s checker_reset` in the whole run |
| Setup slack, 400 MHz, 5 % derate | 0.11 ns at ss_n40C_1v60, 0.12 ns at ss_100C_1v60 | `bash flow/run.sh` in the whole run |
| Hold slack | 0.14 ns at ff_n40C_1v95 | as above |
| Routing violations | 0 | as above |

## The model

`model/` describes the receiver by the figures of its blocks, at one corner at a time. The preamplifier is one pole, tau dv/dt = A vin - v, with its gain A and tau = 1 / (2 pi f3dB) from an AC run. The comparator decides once its overdrive past the trip point, integrated by the law of its step response, reaches q:

    integral of (v - vtrip)^n dt = q,   so that a step of overdrive V takes q / V^n

Its output stage adds t0 and the buffer its own delay, both measured in the same runs. The law t0 + q / V^n is fitted (scipy's curve_fit) on steps of the comparator alone, from the preamplifier's settled output at 100 mV to 10, 20, 40, 80, 160 and 320 mV past each trip point. Input-referred offset and hysteresis are the comparator's own over A. Input noise is Gaussian, from .noise of the preamplifier at the comparator's input, so the comparator's own noise is left out. The data-dependent delay is the spread of the preamplifier's own crossing times over 48 bits of PRBS7 at 100 mV.

BER and the bathtub come from the model alone. A bit is wrong when OUT has not yet moved to it at the sampling instant, or has already moved to the next bit. Each transition's delay is the model's delay for its edge plus each data-dependent offset in turn, with the input noise turned into crossing jitter by the slope of the preamplifier's output at the trip point.

The model bench runs all its block decks through the corner's models and cells, and then simulates the whole receiver's 100 mV delay, which it compares with the model's but never fits. The model's offset and hysteresis come from a short bench of their own, `thresholds` (model/thresholds.py), which runs only the comparator's trip deck and the preamplifier's AC deck, so that a slip in the comparator is judged in a few seconds a corner. The model bench's figures at each corner, both common modes (whole run, extracted core):

| Corner | A | f3dB (MHz) | Trip points (mV) | Law n, rise and fall | Model delay (ns) | Transistors (ns) | Error (%) | Eye at 1e-12 (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.28, 2.35 | 741, 741 | +33.0, -33.8 | 0.67, 0.69 | 1.01 to 1.05 | 1.07 to 1.09 | 6.1 | 2467 |
| ss_cold | 2.73, 2.83 | 606, 679 | +38.5, -39.2 | 0.63, 0.65 | 1.02 to 1.13 | 1.07 to 1.13 | 5.2 | 2427 |
| ss_hot | 2.34, 2.41 | 609, 559 | +36.8, -36.7 | 0.64, 0.71 | 1.24 to 1.28 | 1.28 to 1.31 | 5.4 | 2464 |
| ff_cold | 2.16, 2.23 | 897, 899 | +26.5, -27.5 | 0.78, 0.78 | 0.85 to 0.89 | 0.90 to 0.92 | 6.4 | 2468 |
| ff_hot | 1.82, 1.86 | 750, 722 | +16.7, -17.6 | 0.64, 0.62 | 1.07 to 1.09 | 1.10 to 1.14 | 4.0 | 2464 |

The model's data-dependent delay is under 0.4 ps at every corner, because the preamplifier settles within a bit at 400 Mb/s. Its duty-cycle distortion, the difference of its two edges, is 21 to 63 ps, against 11 to 68 ps from the `dcd` bench on the transistors. The prbs bench samples OUT 2.43 ns after each input bit starts at the pads, inside the model's open eye at every corner (1.29 to 3.35 ns, `make plots` on the extracted core).

![Trip points](trip_points.png)

![Delay against input](delay_overdrive.png)

From 75 to 100 mV the model follows the extracted receiver within 6.1 % at tt and ss_hot (1.05 V common mode, `make plots`). Below the window's upper edge, 75 mV at most, the fail-safe holds OUT high after a settled state, so the transistor points start there. Above about 150 mV the transistors slow again, to 1.05 ns at 400 mV at tt against the model's 0.69 to 0.74 ns, which the linear one-pole model does not follow. The likely causes are the preamplifier's output limiting and the comparator starting from deeper in its settled state, which these runs do not separate. The model's law is fitted for 100 mV and is used there.

![Bathtub](bathtub.png)

`make bathtub` prints the bathtub's table at every corner and both common modes and draws tt with the worst corner, both from the model bench's runs on the extracted core. The walls of the bathtub are set by the data-dependent and duty-cycle terms, since the jitter from 0.3 to 0.4 mV of noise is under 1 ps rms. The flip-flop's own setup and hold window is not in the model.

## Layout

![The drawn core](core_layout.png)

The preamplifier (16.2 by 81.3 um) and the comparator (15.4 by 61.5 um) are drawn by `layout/core.py` with klayout.db. Both are DRC clean in the kit's KLayout deck and in Magic, and match their schematics in LVS. The input pair is a common centroid with dummies, and the tail, loads and comparator pairs are interdigitated inside tap rings. The comparator's load rows have a dummy on VDD at each end, and their latch nodes DN and DP are mirror images with equal drain area. No LEF is written for the cells.

## Not covered

- The termination, bias, CMFB, detector and buffer are simulated from their schematics with estimated wire, and are not drawn.
- The window's edges have a sigma of 3.0 to 4.2 mV over 30 samples, so at ss_hot the edge stands only 3.1 to 4.0 sigmas below 75 mV. The samples of the whole run stay within 34.0 to 67.9 mV, but a second draw (`signoff sim --seed 2`) put one sample at each common mode at ss_hot over the limit, at 75.8 and 76.2 mV. The detector's loads give most of the sigma.
- Duty-cycle distortion follows each part's input offset and is larger at ff, 1.98 V, 85 C, which no corner holds, and in mismatch some parts there exceed 250 ps (scratch runs of the extracted core with the kit's mismatch samples, outside the project's benches).
- The detector loads each pad with 56 to 59 fF, about twice the plan's 30 fF; the delay rows include it.
- Power-up on an open line has no row. A scratch copy of `wake_open` with VDD and IREF ramped from zero in 1 us and EN tied to VDD, run once at each corner, kept the filter's capacitor below 15 mV, so IDLE stayed set, and OUT at VDD from the end of the ramp to 4 us.
- The headroom bench reads each device's Vdsat from a copy of the device held at its terminal voltages, because extraction renumbers the devices. Under mismatch the copy draws its own threshold, so a sampled margin carries an error of about that threshold's sigma (2 to 3 mV for the PMOS cascodes and the comparator's pair).
- The noise figure leaves out the comparator's own noise, and ngspice's devices are silent in transient, so noise enters the BER through the model alone.
- The checker's layout is not checked by LVS, since the flow's `make lvs` fails as installed.
- The checker bench has no case for an error right after a block boundary that follows a block of seven errors, and none for the block counters during hold. A random comparison of the checker against its earlier RTL delayed by two clocks (3 million clocks with holds, resets and slips, run outside the project) found no difference, but it is not a bench of the project.
- In the prbs bench the transistor-level dfxtp_1 that OUT drives stands for the checker's first flip-flop, and the checker RTL behind it has its own input flop, so the co-simulation has one flop more than the chip. It only adds a clock of latency, which the bench allows for.

The plots are written by `doc/plot_curves.py` (`make plots`) from fresh `signoff sim` runs of the trip and delay benches on the extracted core and from the model bench at every corner, on the final design. `doc/plot_layout.py` draws the layout picture.
