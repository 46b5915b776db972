# Design failures

Each note gives what failed, the cause and the fix. Figures are from the schematic as it stood at the time, run with `signoff sim` at the corner named. Where no bench is named, the run was an operating-point deck of the termination, bias, preamplifier and CMFB alone, which was not kept.

## Preamplifier output collapsed to 0.32 V

The first operating point of the preamplifier with its CMFB put both outputs at 0.32 V at tt, with the input pair and cascodes in triode and gm1 at 0.29 mS instead of 1.6 mS. The loads could not supply half the tail current: the VBP part, the test slice and the common-mode part gave 34, 44 and 26 uA against 105 uA, and the common-mode part was already at the end of its range with VCMFB at 0.62 V. The stack then settled where the tail current matched the loads, at the bottom of the window. We made the common-mode part wide enough to reach twice its nominal current, so the loop can always pull the outputs up.

## Output common mode off the window at the slow corners

With VCMREF set by 10 uA in a resistor (VDD - 0.55 V at tt), the output common mode sat 150 to 250 mV below VCMREF at ss_cold and ss_hot. The CMFB error pair (regular Vt, degenerated) had its tail node at 0.07 to 0.13 V with its gates near 0.95 V, so its tail was in triode and the loop lost its range. The resistor also moved VCMREF the wrong way over process: the middle of the output window is close to 0.6 VDD at every corner, while an IR drop grows at the slow corner. We moved VCMREF to a 2:3 divider of equal res_high_po units (0.6 VDD) and the error pair to wide low-Vt devices.

## CMFB loop with no phase margin

With the common-mode part 2.5 times the CMFB diode and an undegenerated error pair, the CM loop gain was 200 with its crossover at 290 MHz, past the pole at VCMFB (the diode's 1/gm against the gate load of the common-mode part, about 110 MHz). The phase at crossover was about -180 degrees. We cut the common-mode part to 1.5 times the diode, moved the rest into the fixed VBP part, and put 5 kohm of degeneration under each error device. The crossover fell to 70 to 130 MHz and the phase margin rose to 53 to 81 degrees over the five corners (`cmfb_loop` bench).

## Tail current 8 % above its mirror ratio

The tail was drawn as four 10 um fingers from a 2 um unit, and carried 209 to 228 uA instead of 200 uA over the corners. The kit's narrow-width effect makes a 2 um device weaker per micron than a 10 um one. We drew the tail as twenty 2 um fingers, the unit's own width.

## Comparator tail in triode at the slow corners

With a regular-Vt input pair, the comparator's tail was 80 to 125 mV into triode at ss_cold and ss_hot (`headroom` bench, comp_margin_mv), because its gates sit at the preamplifier's output common mode, 0.85 to 0.95 V there. We moved the pair to low-Vt devices of the same size, which raised the margin to 3 mV or more at every corner.

## Output common mode followed the input common mode

With 5 kohm of degeneration in the CMFB error pair, the output common mode fell 50 to 120 mV below VCMREF at 1.35 V input common mode, because the tail current grows with its drain voltage and the loop's DC transconductance was only about 1/9 kohm. A longer tail (L = 2 um) to cut that growth raised the tail current 15 % above the loads' range and the stack collapsed again, so we kept L = 1 um. We removed the degeneration and added a lag network (1.2 kohm and 5 pF from VCMFB to VDD), which gives four times the DC gain with the same crossover. With that change the output common mode stayed within 45 mV of VCMREF.

## Loads in triode at the slow hot resistor crossing

To widen the output window we cut the load cascode bias resistor from 23 to 19 um (0.2 V across the loads). The whole run still passed, but `make crossings` gave a headroom margin of -2.7 mV at ss, 85 C with low resistors, because 10 uA in the smaller resistor left the loads too little drain voltage. At 21 um the margin there is 10.6 mV at 1.35 V, and the margins at the five corners went up as well, to 53 mV or more.

## Hysteresis near its upper limit at the slow hot crossing

With the comparator's cross-coupled ratio at 2.6 the hysteresis was 34 to 35 mV at tt (`trip` bench), and at ss, 85 C with low resistors it reached 43.7 mV against the 45 mV limit (`make crossings`). Low resistors lower the preamplifier's gain there, and the comparator's own hysteresis is referred to the input through that gain. We cut the ratio to 2.2 and then, with the gain lowered to 2.8, to 2.1. The hysteresis now spans 17.8 to 29.6 mV over the corners and 18.4 to 40.1 mV at the crossings.

## Stack out of saturation at the peak of the swing

With gain 3.2 and VCMREF at 0.6 VDD, the `headroom` bench gave signal_margin_mv of -35 mV at ss_hot and -41 mV at ff_hot at 1.35 V common mode: at plus and minus 100 mV the input device that takes most of the tail current, and the cascode above it, left saturation. The output window at 1.62 V is too narrow for the plan's swing. We raised VCMREF to 0.625 VDD, raised VCASN by about 45 mV through the replica's resistor, and lowered the divider to 2.1 kohm (gain 2.8 at tt). The margins rose to -8.0 and -3.0 mV, and the finding stays open in the review table.

## Hysteresis near its floor at ff_hot

The input-referred hysteresis was 17.8 mV at ff_hot against 29.6 mV at ss_hot and 40.1 mV at the slow hot resistor crossing (`trip`). The `comp` bench, which drives the comparator alone about VCMREF, showed two causes. The comparator's own hysteresis was 35.6 mV at ff_hot but 56.8 mV at ff_cold, because the off cross-coupled load, 0.35 um long with its drain 0.8 V below VDD, already carried 2 to 18 uA below the trip point at ff and 85 C (read in the `comp` deck at ff_hot) and started the regeneration early. And the preamplifier's gain, which divides that figure, moves with the divider's poly, from 2.17 at the slow hot crossing to 3.53 at the fast cold one (`noise`), while the comparator's own figure did not move with the poly at all.

Three sizings failed on the way, each tried by rerunning signoff's trip, delay, dcd and headroom decks with the comparator swapped (runs not kept). Loads 0.75 um long made the comparator's own hysteresis nearly flat over the corners, but the delay reached 1.3 to 1.9 ns. A 300 uA tail with short dense loads kept the delay at 1.16 ns, but the comparator's on-side input device then sat 136 mV in triode at plus and minus 100 mV (`headroom`, comp_margin_mv at ss_hot). A pair of PMOS current sources bleeding 50 to 80 uA into the comparator's drains collapsed the hysteresis to 3 to 17 mV.

The comparator now has a split tail with 630 ohm of res_high_po between the two sources, so the current step at each trip point flows through poly of the divider's width and part of the comparator's own hysteresis follows the gain over the resistor corners. Its loads are 0.47 um long and the cross-coupled ratio is 1.62. The hysteresis spans 21.3 to 31.5 mV over the corners and 22.1 to 39.1 mV at the resistor crossings.

## Stack out of saturation at 1.35 V common mode

At plus and minus 100 mV, signal_margin_mv was -8.0 mV at ss_hot and -3.0 mV at ff_hot at 1.35 V, and -17.1 mV at the slow hot resistor crossing. The input device that takes most of the tail current and its cascode share the little room below VCASN, which sits close to VDD there. The split between them is set by the replica's IR drop, which moves with the poly, so the input device was short at low resistors and the cascode at high ones. We widened the NMOS cascodes from 16 to 48 um (and the replica in proportion), so the cascode's Vgs grows less with the extra current, lengthened the replica's resistor from 24 to 26 um and the load cascode bias resistor from 21 to 22 um, and shortened the divider from 7 to 6 um, which lowers the gain from 2.84 to 2.50 at tt. A replica whose drop came from a triode device instead of the resistor was tried and rejected, because its drop moved from 0.22 to 0.33 V over the corners. signal_margin_mv is now 6.9 mV or more at every corner and at both crossings.

## Duty-cycle distortion at ss_cold

The duty-cycle distortion was 166 ps at ss_cold, two thirds of its limit, against 39 to 102 ps at the other corners (`dcd`). Timing each stage there showed that the falling edge lost 46 ps in the comparator's output stage, which pulls down through its NMOS mirror, and 44 ps in the buffer's first inverter, whose weak PMOS left its threshold low for the slow edges of the comparator's output. We doubled the output stage, gave its mirror a gain of 1.17 and raised the buffer's first inverter to 1.5 and 3 um. The distortion is now 55 ps or less at every corner and crossing. A low-Vt mirror was tried first and reversed the error at the fast corners (116 ps at ff_hot).

## Implants and markers of the drawn islands too close

The first DRC of the drawn comparator (`signoff run signoff/core.toml --only drc`) failed rpm.2 (0.84 um) and psdm.1 (0.38 um) between the three res_high_po, and nsdm.1 between the input pair's islands and between the two mirror devices, because each island carried its own implant 0.125 um round its diffusion. The same run failed Magic's licon.9 with psdm.5a: a PMOS gate contact sat 0.19 um from the p+ diffusion, where 0.235 um is needed. We now draw one rpm, psdm and npc over the three resistors, one nsdm or psdm (and lvtn) over each group of islands, and PMOS gate heads 0.045 um longer than NMOS ones.

## Gate bars of short devices

The first DRC of the drawn preamplifier failed poly.2, licon.8 and licon.1 at the 0.15 um gates. A single finger's poly bar, widened to 0.33 um for its licon, came within 0.2 um of the next gate in the two-switch islands, and the bar over the six cascode fingers ended 0.01 um short of its outer licons. The row helper now places each bar 0.21 um clear of other gates and 0.08 um round every licon, and keeps its mcons 0.06 um inside the met1 (met1.4, met1.5).

## Vias at the ends of extended strips

When the comparator's load rows were redrawn to share their strips, the vias at the two strips carried past the rows (DP down to the output stage's gate, DN up to it) failed via.5a: a 0.26 um strip gives 0.055 um at its sides, so the end must give 0.085 um. Both strips now end 0.165 um past the via's centre.

## Delay after the comparator was drawn

With only the comparator extracted, the delay at ss_hot rose from 1.20 to 1.42 ns (`signoff sim signoff/silvar.toml delay --corner ss_hot`). The extraction put 16 fF on DN and 13 fF on DP, which the schematic had not carried. Rerunning that deck with the extracted capacitors removed net by net gave 1.25 ns without those on DN and DP, 1.38 ns without those on SA and SB, and 1.34 ns without those on MIR and OUT. We redrew the cross-coupled and diode rows with the same strips, so that DN, DP and VDD run straight through both rows and the two DP gate rows share one contact bar. DN and DP fell to 13 and 10 fF and the delay to 1.39 ns, and with the preamplifier drawn too it was 1.44 ns at ss_hot.

`make crossings` then gave 1.53 ns at the slow hot resistor crossing, over the 1.5 ns limit. Most of the capacitance left on DN and DP was Magic's fringe from each gate to the contact strips beside it, through li1 and met1 alike. The drain strips of DN, DP, MIR and OUT now carry li1 alone, with a met1 landing only where a bus crosses them, and the sources keep their met1. DN fell to 9.5 fF and DP to 7.5 fF, and the delay to 1.39 ns at ss_hot (whole run) and 1.47 ns at the crossing (`make crossings`). A 20 % larger comparator tail or smaller output stage gained only 0.035 and 0.016 ns at the crossing in reruns of its deck (runs not kept), so the circuit was left as it was.

## The layout script in the ratio fault's copy

The first build of fault_comparator_ratio's copy, with the cross-coupled rows 6.3 um tall, gave a comparator that failed DRC (met1.1, met1.6, via.4a) and LVS (one net more in the layout than in the schematic). The taller rows moved the DN contact bar above the output stage's DN gate, and the met1 that joins them was written from the bar up to the gate, which then ran backwards and left a sliver. The join now spans both points whichever lies higher, and the copy is DRC clean with LVS matched (`signoff extract` and `signoff run signoff/core.toml --only drc` in the copy).

## Checker dropped lock on an error at a block boundary

The checker bench's case spread_errors (errors 5 bits apart, never 8 in any 32 bits, with one on the last bit of a block) dropped lock, while the bench's model kept it. An error on the last bit of a 32-bit block opens the next block, but the slip test still added it to the old block's seven, so eight errors over 33 bits counted as a slip. We gate the slip with the block position, so that error counts in the new block alone (`make -s checker_bench`, failures = 0).

## Model delay 21 % off the receiver's

The first fit of the comparator's delay law took symmetric steps, from minus to plus each level, and the model then gave 1.41 ns against 1.16 ns from the whole extracted receiver at tt, 21 % off. The start level of the step moved with the level, so the large steps also paid for a deeper settled state than the receiver ever sees, and the law could not separate the two. We start every step from the preamplifier's settled output at 100 mV (its gain from the AC run, times 100 mV), step to each overdrive past the trip point, and fit t0 + q / V^n with n free. The error fell to 2.3 to 6.8 % over the five corners (model bench, one `signoff sim` a corner).

## Checker setup slack at the slow cold corner

The first routed checker missed 400 MHz at ss_n40C_1v60 with the 5 % derate. Its worst paths ran from the seed register through the prediction, the compare and the seeding and lock logic into the seed counter and the match counter. A dfrtp flop alone takes about 1.4 ns of the 2.5 ns period there (clock to Q and setup), which leaves two or three simple gates for the logic. Each attempt was timed with `flow/run.sh` (stock flow, then OpenSTA at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95):

1. The RTL as it stood before the block-boundary fix above, stock settings: -1.03 ns at ss_n40C_1v60.
2. Synthesis kept off or3, or4, xor3, xnor3 and mux4, which slow 2.6 to 2.8 times from tt to ss_n40C_1v60 against 2.2 for most cells: -0.98 ns (-0.63 ns at ss_100C_1v60).
3. Synthesis mapped at the ss_n40C_1v60 library instead of tt: -1.08 ns.
4. Data and hold registered at the input, the next prediction kept in a flop, and the all-zero seed test replaced by a flag kept with the register: -0.06 to -0.07 ns at ss_n40C_1v60.
5. As 4, with the seed count as a shift register, the lock taken at the end of the first block so that the match counter goes, the seventh error of a block and the counter's increment and saturation worked out a clock ahead, and the platform's half adders left out of synthesis (their sum output alone takes 0.6 ns at ss_n40C_1v60): +0.11 ns at ss_n40C_1v60, +0.12 ns at ss_100C_1v60, hold +0.14 ns at ff_n40C_1v95, 0 routing violations.

The checker's outputs now follow data and hold two clocks later than before. The checker bench's model takes the same two clocks on its inputs and is otherwise unchanged, and every case still passes.

## CMFB output device in triode at ss_cold

With a regular-Vt diode in the CMFB's load, VCMFB sat at 0.39 V at ss_cold, because the diode needed a Vsg of 1.23 V there, and the error pair's tail node was at 0.33 V. The device on VCMFB, xmb, had 55 mV of Vds against 80 mV of Vdsat (an operating-point deck of the receiver on the schematic at ss_cold, 1.35 V, not kept). The loop still worked, but the output common mode sat 54 mV below VCMREF. The diode and the common-mode parts of the loads are now low Vt, which holds VCMFB near 0.84 V at ss_cold, and xmb has 0.48 V of Vds.

## Output common mode spread under mismatch

In 30 samples at ss_hot on the extracted core, the output common mode spread over 0.97 to 1.03 V (sigma 13.5 mV), and the stack's margin at plus and minus 100 mV read -37 to 42 mV (`headroom` with a sampled row in a copy of the configuration). Runs of the same copy on the schematic with the mismatch of one group of devices switched off at a time showed that the bias generator carried most of it: the PMOS load reference (xsbp, xm7r) moved the output common mode, and the VCASP branch (xscp, xm5c) and the IREF diode moved the cascode margins. The CMFB error pair drove a plain diode, so it had a gain of only about 2, and any load current error moved the output common mode by that error over the loop's transconductance.

Three sizings were tried, each judged by the sampled rows at ss_hot and ff_hot:

1. A 15 uA source beside the CMFB diode, which then carries 5 to 9 uA, a copy of the same load on xma so that the pair has no systematic offset, and a 1.5 kohm lag resistor to keep the phase margin (44.5 degrees at ff_hot with the old 1.2 kohm). The output common mode's sigma fell to 5.1 mV at ss_hot, but it now sat 15 mV higher, and the worst sample read -49 mV on the PMOS cascodes (schematic).
2. VCMREF from 0.625 to 0.615 VDD, the VCASP branch in four units with a wide resistor, and the VCASN replica rebalanced (next note). On the extracted core the worst samples read -5.9 mV (ss_hot, 1.05 V) and -11.0 mV (ff_hot, 1.35 V), 7 of 120 below zero, while the comparator's margin held in every sample.
3. PMOS cascodes from 40 to 60 um, their bias reference xm5r at the same density and VCASP 17 mV higher at ss_hot, so that the room the wider cascodes free at the top of the window goes to the cascodes and not the loads; the replica's resistor from 13.5 to 14 um, and the comparator's ratio from 1.71 to 1.75 for the hysteresis floor. On the extracted core every sample holds, with 2.6 mV left at ss_hot and 1.05 V.

In the second sizing the IREF diode was the largest single contributor at ss_hot (the worst sample there rose from -4.5 to +5.9 mV on the schematic with its mismatch switched off), because every current, and with it the drop across rcp, follows it. It was not rerun that way on the final sizing. It stays the unit of every mirror.

## VCASN replica source in triode

The replica's PMOS source xspc mirrored VBP at the loads' density and had a Vdsat of 0.17 V at ss_hot. At 1.35 V common mode VCASN wanted to sit higher than VDD - 0.17 V, so xspc was 30 mV into triode and carried 8.7 uA (operating-point deck, schematic, ss_hot). xspc now has its own diode at a quarter of that density (Vdsat 0.10 V), and is saturated at every corner. The resistor in the replica set the input pair's drain room alone, and its 60 mV swing between the resistor corners starved the input device at ff_hot and at the slow hot crossing while the cascode was short at ss_hot. The replica's input device now runs at a tenth of the pair's density, which gives part of the drop from a Vgs difference, and the resistor gives the rest (0.14 V at tt).

## Low-Vt common-mode loads on a regular-Vt diode

The first step of the CMFB repair made only the common-mode parts of the loads low Vt. With the diode still regular Vt, the mirror between them gave far more current than its ratio, the loads carried too much even with the diode nearly off, and at ff_hot VCMFB rose to 1.10 V with the output common mode at 1.39 V, 0.38 V above VCMREF. The preamplifier's gain there fell to 1.53 (`preamp_gain` in `signoff/core.toml`). The diode is low Vt too, so the mirror holds its ratio at every corner.

## PRBS7 at 800 Mb/s sampled before the data arrived

The prbs800 bench sampled OUT 1.525 ns after each transmit edge, which the receiver's delay of up to 1.33 ns at ss_hot left 0.05 to 0.18 bit after OUT moved. At ss_hot it gave 258 errors and no lock, hidden because the stretch row runs at tt alone (`signoff sim signoff/silvar.toml prbs800 --corner ss_hot` with the old sampling instant). Both PRBS benches now sample near the middle of the eye over the whole range of delays (2.5 ns after the transmit edge at 400 Mb/s, 1.9 ns at 800 Mb/s), and print where the sampling edge fell (sample_phase_ui, with its least and greatest value over the counted bits).

## The comparator leaked in power-down

With every bias line at its off rail, the VDD pin still drew 3.1 uA at ff_hot (`standby`, against 1 uA). The comparator's low-Vt output devices xm8 and xm9 have their gates on DN and DP, which the diode loads hold at VDD once the tail is off, so they sat at zero Vgs and leaked 1.3 and 1.7 uA into the mirror diode and into the pull-down that holds DEC in power-down. The comparator is drawn, so its supply is now switched instead: a 240 um PMOS header in silvar_bias feeds it from VDDC and opens with EN low. The first header, 100 um long at 0.15 um, leaked 0.75 uA by itself, because the kit's 0.15 um PMOS leaks about 20 nA/um at ff_hot and under 0.01 nA/um at 0.2 um (`signoff sim` of a single device). The header and every PMOS switch that stands off the whole supply are now 0.2 um long. The header drops 3 to 8 mV over the corners, the most with the comparator's inputs balanced, where it draws 0.26 to 0.42 mA (operating points with the extracted core). Standby current at ff_hot went to 0.02 uA.

## The window detector missed every bit of a 400 Mb/s clock

The first detector had a plain mirror load on each side and a long gain device on the mirror's output. XP swung nearly rail to rail at about 0.14 V/ns, so within a 2.5 ns bit it never reached the gain stage's threshold, and with a 1010 pattern the filter saw an idle line: in `wake` at tt, IDLE asserted again 280 ns after the receiver had released it, and OUT stuck high. A resistor between the load's two drains now holds XP within 0.13 to 0.22 V above the diode's voltage with the line idle and 0.16 to 0.22 V below it at 100 mV beyond the edge (0.37 to 0.56 V above at 100 mV the other way), the gain device is 2 um wide at the loads' length, the tail sits under the losing device alone (half the source resistance for the same window, so 1.5 times the transconductance), the tail is three units, and the NOR that combines the two sides is skewed to a low threshold. At ss_hot each side's gain stage now pulls INSIDE below 0.7 V within every bit of the clock, and `wake` passes at every corner.

Two sizings on the way moved the window far from its limits, because the gain stage trips where XP meets its own threshold, not where the load balances. With the gain device at 0.5 um against loads at 1 um, its lower threshold made the window 1 to 33 mV over the corners. At twice the loads' current density it read 73 to 103 mV. The gain device is now at the loads' length, and at its trip its sink's 6 uA gives it about the loads' current per square.

## The stack's margin in new mismatch draws

Adding the modes' devices changed every mismatch draw of the whole run, and signal_margin_mismatch read -6.7 mV at ss_hot, 1.05 V (sample 12), with 4 of 120 samples below zero and the PMOS cascode M5 the limit; with the old draws its worst had been 2.6 mV. The first power-down switches made it worse: 25 mV across the one above the VCASP resistor and 37 mV across the one above the VCMREF ladder at ss_hot, which moved VCASP and VCMREF down. The switches are now 40 and 20 um wide (5 and 2 mV), and the VCASP resistor went from 20.8 to 19 um, so that VCASP rises and the room at the top of the swing moves from the loads, which had 78 mV at ss_hot, to the cascodes, which had 20.5 mV. At 18 um the loads' low-Vt CMFB part became the limit at ff_hot (3.6 mV). At 19 um the worst of 120 samples is 7.7 mV (ss_hot, 1.35 V, the NMOS cascode M3).

## The block decks bypassed the comparator's header

The comparator and model decks that build the receiver from its blocks (`comp`, and the model's comp_step, comp_trip and preamp_pattern) named the bias block's switched supply `vddc`, the net of the ideal source that feeds the bench's flip-flop. The header was shorted, and the comparator in those decks ran from the ideal supply without the header's 3 to 8 mV drop. Every deck that builds the receiver from its blocks now names the comparator's supply `vddcmp`, and the model bench and the comparator's own hysteresis were run again.

## The window read low and sat close to its upper limit

The first `idle_window` bench ran its triangle in 500 ns. The gain stages lag the input by a few nanoseconds, so each edge read 2.3 mV below its value with a ten times slower triangle, at every corner. Read at 5 us, where an edge comes inside 0.7 to 1.0 mV before it goes out again, 30 samples at ss_hot, which the rows had not sampled, reached 73.6 mV against the 75 mV limit, and 30 samples at ff_cold 29.1 mV against 25 mV (`signoff sim signoff/silvar.toml idle_window` with samples). The triangle now takes 5 us with a point every 0.5 mV, the mismatch rows sample ss_hot and ff_cold beside tt and ff_hot, and the source resistors went from 11 to 10.75 um, which puts the extremes at 28.3 and 72.3 mV. The margins are still about 3 mV each way in 30 samples. The window's sigma is 4 to 5 mV, so a wider margin needs a smaller sigma (larger pair and loads), not a shift.

## The comparator's latch nodes limit the delay

With the modes in place the delay at ss_hot was 1.349 ns (whole run, extracted core), and a scratch copy of the delay deck that also read the preamplifier's outputs, DN, DP and DEC (`signoff sim` at ss_hot, 1.05 V, extracted core) split it as follows: 236 ps from the pads' crossing to the preamplifier's outputs crossing, 977 ps from there to DEC at half supply, and 135 to 153 ps in the buffer. Of the comparator's share, about 700 ps passed before DN and DP crossed and 230 to 280 ps after. DN and DP swing from 0.63 to 1.57 V, and each slewed at about 0.85 V/ns, so the latch is slew-bound and the overdrive hardly matters.

More tail current helps only as far as the diode loads can carry it. Once latched, the winning side's diode carries the whole tail, so its Vsg sets how low DN falls, and the winning pair device needs that drain room. Each sizing below was run with `signoff sim` at ss_hot, with the trip, delay and headroom benches; the schematic figures are at 1.35 V, the extracted delays at 1.05 V and the margins at 1.35 V:

1. Tail 400 uA in twice the fingers, pair twice as wide, degeneration in six segments rather than three, loads as they were, ratio 1.78 (drawn, extracted core): 1.224 and 1.217 ns, but the winning pair device 117 mV into triode at plus and minus 100 mV.
2. The same with the loads 1.25, 1.4, 1.6 and 1.8 times as wide at a ratio of 1.75 (schematic): the pair's margin went from -69 to -35, +6 and +23 mV, and the delay from 1.071 to 1.086, 1.107 and 1.126 ns, against 1.160 ns for the 200 uA comparator. The loads at 1.8 times were drawn, at a ratio of 1.76: 1.313 and 1.299 ns (extracted core), 36 ps faster, with the comparator's tail again the limit of its margin.
3. Loads at 0.35 um, the kit's shortest low-Vt PMOS, at the same current density (schematic): 1.065 ns, but the off device leaks at ff_hot and the hysteresis there fell to 14.4 mV. Raising the ratio to 2.0 brought ff_hot back to 22.5 mV and took the slow hot crossing to 51.9 mV. Dropped.
4. The output stage at 0.7 and 0.8 times its size (schematic): within 15 ps either way, faster to rise and slower to fall; at 1.5 times, 33 and 53 ps slower. Each buffer stage at 0.7 and 1.5 times: under 5 ps either way.

The comparator now runs at 400 uA with the loads of the second sizing at a ratio of 1.73 and the pair at twice its width. In the whole run on the extracted core the delay at ss_hot is 1.309 and 1.293 ns, against the aim of 1.25 ns, and the supply current at tt rose from 0.767 to 0.997 mA. At the slow hot crossing the delay fell by 63 ps, from 1.410 to 1.347 ns (`make crossings`), more than the 40 ps at ss_hot; the runs do not show why.

## What spreads the delay over samples

At the slow hot crossing the delay of 30 samples spread by about 190 ps. With the mismatch of one block switched off at a time (the kit's mult parameter on each device, scratch copies of the schematic, `signoff sim signoff/hand/crossings.toml delay --schematic --samples 30`, the 400 uA comparator before its final ratio), the sigma of the rising and falling delay over both common modes was:

| Mismatch | Rising | Falling | Offset sigma at tt, from testshift's untested midpoint |
|---|---|---|---|
| every device | 26 ps | 23 ps | 2.21 mV |
| comparator off | 15 ps | 16 ps | 1.53 mV |
| preamplifier off | 24 ps | 18 ps | 1.51 mV |
| bias off | 21 ps | 22 ps | 2.19 mV |

Removing the preamplifier's mismatch takes as much from the offset as removing the comparator's, but only the comparator's own mismatch narrows the delay. The spread is therefore the comparator's own latch and output stage, not the offset moving the trip point.

## Test shifts spread by the load reference

Each test pin's shift had a sigma of 3.4 to 3.8 mV in 30 samples at tt, so at ss_cold (52.2 mV) and ss_hot (67.0 mV) it stood only about three sigmas inside 40 and 80 mV. `signoff sim signoff/silvar.toml testshift --schematic --samples 30` at tt in scratch copies gave 1.0 to 1.2 mV with the bias block's mismatch switched off, and 0.9 to 1.4 mV with only the VBP reference's three devices (xsbp, xm7r, xm5r) switched off. The slices mirror VBP, so a single-unit reference set each part's test current. The reference is now four units at 40 uA, which costs 30 uA.

## Stack margin under four of its sigmas

The stack's signal margin at plus and minus 100 mV stood 22.2 mV above zero at ss_hot and 1.35 V with a sigma of 6.4 to 6.7 mV, and 38.7 mV at 1.05 V with a sigma of 10.0 to 10.3 mV: 3.3 and 3.8 sigmas. Switching off the mismatch of one group at a time (scratch copies of the schematic, `headroom` with 30 samples at ss_hot) showed the bias block as the source: the sigma fell from 9.6 and 7.2 mV to 4.1 and 3.9 mV without it, and to 6.2 and 6.5 mV without the IREF diode alone, 7.7 and 7.1 mV without the VCASP branch and 9.6 and 6.1 mV without the VCASN replica. The preamplifier's and the CMFB's own mismatch moved it by 0.6 mV at most. Three sizings were tried:

1. The VBP reference in four units (above): the sigma stayed at 10.3 and 6.7 mV (extracted core).
2. The IREF diode at four and five times its area (w=4 and 5 um, l=2 um, schematic), which halved the sigma at 1.05 V: the 2 um long diode has a higher threshold than the 1 um mirrors, so every current fell by 20 and 38 %. Dropped, since every mirror would need new ratios.
3. A lower preamplifier gain, from the CMFB divider at 1.56 kohm rather than 1.66 kohm, with the comparator's ratio from 1.76 to 1.73 so that the hysteresis at the input stays where it was: the swing at 100 mV in is 5 % smaller, and the margin rose by 6.6 to 6.8 mV at ss_hot (schematic). Kept: in the whole run on the extracted core the margin stands at 45.5 and 28.8 mV at ss_hot with sigmas of 10.1 and 6.1 mV, 4.5 and 4.7 sigmas, and 27.2 mV at ff_hot and 1.35 V with 5.3 mV, 5.1 sigmas. On a second draw of samples (`signoff sim --seed 2`) the sigma at ff_hot and 1.35 V read 7.0 mV, 3.9 sigmas, so that point sits at the edge of the aim.

## The window from operating points was slower than the triangle

To save CI time we read the window's edges from a DC sweep of the differential, since the detector's gain stages have no hysteresis. Each operating point of the whole receiver was slow to converge, and a run took 64 to 175 s in the whole run against about 2.4 s for the 5 us triangle. Two half sweeps that stop at 20 mV, clear of the comparator's trip points, still took 75 to 146 s (`signoff sim` at tt and ff_cold). The triangle stays, with a point every 1 mV instead of every 0.5 mV: at tt and ff_cold it gives the same edges within 0.01 mV in 1.8 to 2.3 s a run.

## The model's ratio fault at 1.76

With the comparator at 400 uA and a ratio of 1.76, fault_comparator_ratio (the cross-coupled loads at twice the diodes) raised the trip bench's hysteresis to 48.2 mV at ss_hot but the model's to only 43.3 mV, so fault_comparator_ratio_model was no longer caught (`signoff sim` of a patched copy, extracted core). The model takes the comparator's own trip points from a run of the comparator alone through the divider's resistance and divides them by the preamplifier's small-signal gain, and it reads the hysteresis 6 to 10 % below the receiver's trip bench at ss_hot. At the final ratio of 1.73 the same slip gives 51.4 mV at the trip bench and 46.3 mV in the model, which is caught. A second slip, the diode loads left at their 200 uA width while the tail and the cross-coupled loads were doubled, raises the model's hysteresis to 64 to 89 mV at every corner (the faults check of the clean-clone CI run, extracted core), and is kept beside it as fault_comparator_diode.

## The pair's gate left open in the redrawn comparator

The first GDS of the 400 uA comparator failed LVS: one INP finger of the pair was a net of its own (`signoff extract signoff/core.toml silvar_comp`). The INP trunk stopped at the old gate bus, 5 um short of the new one. The script's name for the pair's finger width was also the loop variable of the dummy gates further down, so the trunks were sized after that loop had rebound it. The width now has a name of its own, and LVS matches.

## Delay plot points inside the window

`doc/plot_curves.py` measured the receiver's delay at 20, 30 and 50 mV. Since the fail-safe was added, OUT stays high after a settled state below the window's edge, so those runs found no edge and the script stopped. The transistor points now start at 75 mV, above the window's highest edge. Once, in `make plots`, the six ss_hot runs of the delay sweep stopped after their operating point with no error in their logs; the rerun passed, and the cause was not found.
