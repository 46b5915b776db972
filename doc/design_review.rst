Design review
=============

The plan was reviewed before any circuit was designed. A second reading of the plan and the specification added R2-1 to R2-3, the review of the plan for the corners, the drawn core and the model added DR-12 to DR-16, the review of the first complete receiver added RV-1 to RV-5, a review of the signed-off receiver's operating points at every corner and of its margins under mismatch added RV-6 to RV-10, the review of the plan for power-down and fail-safe added DR-17 to DR-21, building the two modes added RV-11 to RV-13, and the review of the plan for drawing the whole macro added DR-22 to DR-26. Each finding below has the run that covers it. Unless a line says otherwise, the figures are from one whole ``signoff run signoff/silvar.toml`` on the schematic, before the core was drawn; a line that quotes the extracted core says so, and a finding whose run belongs to a later part is marked open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 24 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - DR-1
     - The comparator's cross-coupled devices were smaller than its diode loads, so the stage had no hysteresis and trip would read about 0 mV.
     - high
     - Cross-coupled ratio above 1; as first built 1.62 with 630 ohm of degeneration between split tails (RV-1), now 1.73 with 315 ohm at twice the current (DR-24).
     - ``trip`` at tt: 29.9 mV at 1.05 V and 28.9 mV at 1.35 V. ``comp``, the comparator alone swept about VCMREF, gives its own hysteresis: 68.9 mV at tt, 39.6 to 76.3 mV over the corners (``signoff sim`` at each corner). Closed.
   * - DR-2
     - With OUT stuck low the checker seeded seven zeros, locked and counted no errors, and a slip after lock was never recovered.
     - high
     - Never seed from seven zeros; drop lock and seed again after 8 errors in 32 bits; prbs prints transitions and requires lock by bit 40.
     - ``signoff sim signoff/silvar.toml prbs --corner tt --at vcm=1.2 --at stuck=1`` (pads held at -100 mV): locked = 0, transitions = 0, errors = 274. ``checker_bench`` (``make -s checker_bench``, Icarus, against a behavioural model compared on every clock): constant zero and constant one never lock, a one-bit slip and a burst of 8 errors in 32 bits drop lock and it locks again, and 300 errors read 255, in the whole run on the extracted core, with 0 of 9 cases failed. ``fault_counter_wrap`` (a counter that wraps) fails the bench. Closed.
   * - DR-3
     - Output swing at gain 4 and the comparator's pair at zero input left saturation at 1.62 V.
     - high
     - Gain 2.50 at tt, VCMREF at 0.625 VDD, 48 um NMOS cascodes, the replica's drop at 0.27 V, low-Vt comparator pair (RV-2).
     - ``headroom``: signal_margin_mv at plus and minus 100 mV is 6.9 mV or more at every corner (ss_hot, 1.35 V) and at both resistor crossings; comp_margin_mv is 18.9 mV or more at every corner and 22.0 mV or more at the crossings. Closed on the schematic. On the extracted core (whole run and ``make crossings``): signal_margin_mv 6.6 mV or more (ss_hot, 1.05 V) and 7.0 mV at the slow hot crossing, comp_margin_mv 18.3 mV or more (ss_hot) and 22.9 mV at the crossings. Closed.
   * - DR-4
     - 70 uA injected into one output overran the CMFB part of the loads.
     - high
     - Each test pin steers a load slice from one output to the other.
     - ``testmode``: the output common mode moves 4.2 mV at most over the corners and 4.3 mV over 30 samples at tt. Both states are forced in all 150 samples of the five corners. Closed.
   * - DR-5
     - The checker's compare, count and carry did not fit 2.5 ns at the slow corners.
     - medium
     - Registered error bit ahead of the counter; both slow Liberty files in the flow.
     - The error bit is registered in the RTL, and ``checker_flow`` (``flow/run.sh``) times the routed checker at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95 with the 5 % derate. The first checker missed setup by 0.98 ns at ss_n40C_1v60, because the seeding and lock logic after the compare was still too deep. With data and hold registered at the input, the prediction in a flop and the lock, block and counter decisions worked out a clock ahead (failure notes), the whole run gives setup slack 0.11 ns at ss_n40C_1v60 and 0.12 ns at ss_100C_1v60, hold slack 0.14 ns at ff_n40C_1v95 and 0 routing violations. ``checker_bench`` counts each line error once, three clocks after the bit is sampled, and lock follows two clocks after. Closed.
   * - DR-6
     - The delay budget left no room for extraction or the cold slow corner.
     - high
     - 0.9 ns at tt, at most 1.2 ns on the schematic at both slow corners.
     - ``delay``, worst of the two common modes and edges: 1.01 ns at tt, 1.00 ns at ss_cold, 1.200 ns at ss_hot, 1.10 ns at ff_hot, and 1.27 ns at the slow hot resistor crossing. ss_hot sits at the edge of the 1.2 ns budget, because the repairs of RV-1 and RV-2 (lower gain, longer comparator loads) cost 140 ps there against the first complete receiver's 1.06 ns. Closed on the schematic. On the extracted core (whole run with both cells drawn): 1.16 ns at tt, 1.15 ns at ss_cold, 1.39 ns at ss_hot, 1.24 ns at ff_hot, and 1.47 ns at the slow hot resistor crossing (``make crossings``). The drawn comparator's wiring cost about 0.2 ns at ss_hot before its drain strips were left on li1 (see the failure notes). Closed.
   * - DR-7
     - The CI time budget was not built from runs.
     - medium
     - Budget as runs times simulation time.
     - See DR-15. Closed.
   * - DR-8
     - Hysteresis reached 45 mV at a resistor crossing, and the bottom of the stack had no corner.
     - medium
     - Target 25 mV, ff_hot added to the corners, crossings run by hand.
     - ``make crossings`` runs prbs, trip, delay, dcd, testmode, testshift, headroom, cmfb_loop, startup, noise and comp at ss, 1.62 V, 85 C with low resistors and at ff, 1.98 V, -20 C with high resistors. On the schematic every figure met its row there (hysteresis 38.4 to 39.1 mV and 22.1 to 22.9 mV, PRBS7 0 errors and locked, worst delay 1.27 ns). On the extracted core every figure meets its row too (hysteresis 36.1 to 36.8 mV and 20.9 to 21.7 mV, PRBS7 0 errors and locked, worst delay 1.47 ns), and the README lists them. ``headroom`` at ff_hot runs in CI. Closed.
   * - DR-9
     - The offset budget left out voff mismatch.
     - medium
     - Pair L 0.5 um and WL 20 um2, loads WL 20 um2 or more.
     - ``trip`` with 30 samples: 2.23 mV at tt, and in the own row offset_sigma_corners 2.03 to 2.55 mV at ss_cold, ss_hot, ff_cold and ff_hot, both common modes. Closed on the schematic.
   * - DR-10
     - Two 50 ohm halves gave 86 ohm at ff_cold.
     - medium
     - 53.6 ohm halves of four parallel segments.
     - ``term``: 107.2 ohm at tt, 124.4 ohm at ss_hot, 90.8 ohm at ff_cold. Closed.
   * - DR-11
     - With TESTP run first, a dead TESTP source still read forced_high = 1.
     - medium
     - Order TESTN, TESTP, TESTN, and credit a state only after the other level.
     - The order and the rule are in ``testmode``. ``fault_testp_dead`` ties the preamplifier's TESTP input to VSS in silvar_rx, so TESTP steers nothing. In the faults check of the whole run on the extracted core it reads forced_high = 0 in all 150 samples of test_forced_high, so the fault is caught. Closed.
   * - DR-12
     - Once a cell is drawn, signoff simulates its extraction, so a fault that patches the schematic alone is no longer seen.
     - high
     - Each circuit fault will patch the schematic and the layout script together, with a build that remakes the GDS.
     - Both circuit faults patch spice/ and layout/core.py alike and rebuild the GDS with ``make gds``. In the copies LVS matches (``signoff extract``) and the whole run catches both (see RV-faults). fault_tail_contact drops the met2 bus over the tail's VSS source strips in layout/core.py alone and fails LVS of silvar_preamp in signoff/core.toml. Closed.
   * - DR-13
     - Corners, repairs and layout did not fit one piece of work, and a size moved after drawing forces a redraw.
     - medium
     - Close the corners and mismatch on the schematic first, then draw the core.
     - The repairs RV-1 to RV-5 landed with no layout script in the project. Closed.
   * - DR-14
     - Mismatch rows left corners and the schematic view unjudged.
     - high
     - Locked test-mode rows at all five corners; own offset and hysteresis rows at the other four; signoff/schematic.toml for the schematic's offset once the core is drawn.
     - Whole run: both forced states in all 150 samples; offset sigma 2.03 to 2.55 mV and hysteresis 20.0 to 34.0 mV in every sample at ss_cold, ss_hot, ff_cold and ff_hot; each test pin's shift 53.7 to 69.5 mV in 30 samples at tt. On the extracted core the same rows give 1.93 to 2.29 mV and 17.9 to 32.6 mV, and the shifts 54.1 to 69.5 mV. signoff/schematic.toml holds the schematic's offset sigma: 2.22 mV at tt and 2.22 mV at ss_hot over 30 samples. Closed.
   * - DR-15
     - The CI time had no budget for extracted runs.
     - medium
     - Hold CI to 30 minutes on 8 cores, record each configuration's wall time, and shorten a bench that overruns.
     - ``.ci/run`` on a fresh clone of the final tree, with both cells drawn, the model and the checker's flow: 22 min 1 s of wall time on 8 cores. signoff/core.toml took 9 s, signoff/schematic.toml 24 s and signoff/silvar.toml 1285 s (spec check 664 s, faults check 620 s); ``make check`` prints each configuration's time. An earlier clean clone took 28 min 51 s with other jobs using two to three cores beside it, and ``make check`` on a copy took 21 min 36 s and 112 CPU minutes. Before the model and flow, a clean clone took 11 min 59 s (spec 532 s, faults 149 s), and before the core was drawn 6 min 14 s. The model bench runs its block decks one after another, about 2 minutes a corner, and the five faults take about as long as the spec check. ``testmode`` was shortened earlier from 460 to 240 ns with a 50 ps step, because its 150 mismatch runs took about 2,800 s of summed run time at the old length; at tt, ss_cold and ff_hot the short bench forces the same states and moves the common mode within 0.01 mV of the long one. Under 30 minutes; the faults check is the first place to shorten. With the mismatch rows of RV-8 and RV-9 and the 800 Mb/s rows at every corner added, and the test-pin faults aimed at the shift rows, ``.ci/run`` on a fresh clone took 21 min 0 s (silvar.toml 1231 s: spec check 748 s, faults check 483 s). With the power-down and fail-safe rows and their two faults, and a largest time step set in every long transient bench, a fresh clone took 23 min 30 s (core.toml 7 s, schematic.toml 34 s, silvar.toml 1366 s: spec check 744 s, faults check 622 s). Closed.
   * - DR-16
     - Wire estimates between blocks sat inside the cells to be drawn.
     - medium
     - cwp, cwn (OUTP, OUTN) and cwo (the comparator's output) moved into silvar_rx; only cwm goes when the comparator is drawn.
     - Moved, and cwm dropped from the drawn comparator. With both cells drawn and the three estimates in silvar_rx, the whole run gives a worst delay of 1.39 ns and a worst duty-cycle distortion of 87 ps, both at ss_hot. Closed.
   * - R2-1
     - Nothing measured the test current: a slice mirror twice too large passed both forced states and still let a 90 mV offset through the tester.
     - high
     - ``testshift`` measures the trip midpoint's shift from each test pin, held to 40 to 80 mV at every corner.
     - ``testshift``: 60.9 and 61.0 mV at tt, 52.0 to 67.5 mV over the corners, 53.7 to 69.5 mV over 30 samples at tt. Closed.
   * - R2-2
     - Ending the pattern made the checker count about 8 errors and drop lock before the host could read it.
     - high
     - A ``hold`` input, synchronous to the clock, freezes the lock flag, the counter and the pending error.
     - The prbs bench raises hold after the last counted error and reads the result later. The checker bench's case hold raises hold after a clean lock, ends the pattern, and requires lock and zero errors while hold is high; it passes in the whole run on the extracted core. Closed.
   * - R2-3
     - The PRBS rows could pass with errors while the checker was still acquiring, or with a late lock.
     - high
     - A lead-in of 48 bits, then 254 counted bits; hold after the last counted error; locked = 1 only when lock came by bit 40 and held through all 254; lead-in bits compared directly and added to the errors; when lock was late or dropped, all 254 counted bits count as errors.
     - ``prbs`` at every corner, both common modes, and at both resistor crossings: errors = 0, locked = 1. Closed.
   * - RV-1
     - Hysteresis 17.8 mV at ff_hot, 2.8 mV above the floor, and 16.8 to 19.4 mV over 30 samples there, while the slow hot crossing reached 40.1 mV.
     - high
     - Loads 0.47 um long, so the off cross-coupled device no longer starts the regeneration early at ff and 85 C; 630 ohm of poly between split tails, so part of the comparator's own hysteresis follows the gain; ratio 1.62.
     - ``trip``: 21.3 mV at ff_hot and 31.5 mV at ss_hot; 20.0 to 23.4 mV over 30 samples at ff_hot; 22.1 to 39.1 mV at the crossings. Closed on the schematic.
   * - RV-2
     - signal_margin_mv -8.0 mV at ss_hot and -3.0 mV at ff_hot at 1.35 V, and -17.1 mV at the slow hot crossing.
     - high
     - Cascodes 16 to 48 um, replica drop 0.24 to 0.27 V, load cascode bias resistor 21 to 22 um, divider 7 to 6 um (gain 2.84 to 2.50 at tt).
     - ``headroom``: 6.9 mV at ss_hot, 19.2 mV at ff_hot and 6.9 mV at the slow hot crossing, all at 1.35 V. Closed on the schematic.
   * - RV-3
     - Duty-cycle distortion 166 ps at ss_cold: the falling edge lost 46 ps in the comparator's mirror and 44 ps in the buffer's first inverter.
     - medium
     - Output stage doubled, mirror gain 1.17, first buffer inverter 1.5 and 3 um.
     - ``dcd``: 54 ps at ss_cold, the worst corner, 17 ps at tt, 55 ps at the slow hot crossing. Closed on the schematic.
   * - RV-4
     - The headroom bench read @m probes, which fail on an extracted netlist.
     - medium
     - Node voltages by net name, and each Vdsat from a copy of the device in the bench, held at those voltages; one device list, one loop.
     - On the final schematic, the new bench and the old probes (with the comparator's split tail added) give the same margin_mv, signal_margin_mv and comp_margin_mv to every printed digit at tt and ff_hot, both common modes. Closed.
   * - RV-5
     - The comparator's own hysteresis was never measured.
     - medium
     - ``comp`` drives the comparator alone about VCMREF through the divider's impedance, loaded by the buffer and the flip-flop.
     - Before the repair: 69.7 mV at tt, 35.6 mV at ff_hot, 56.8 mV at ff_cold. After: 68.9, 39.6 and 58.4 mV. The bench is the comparator's own row in signoff/core.toml, on its extraction: 64.6 mV at tt, 71.1 mV at ss_cold and 37.4 mV at ff_hot. Closed.
   * - RV-faults
     - A circuit slip could pass every row.
     - high
     - ``fault_testn_steering`` (the TESTN slice steered into OUTP) and ``fault_comparator_ratio`` (cross-coupled loads at twice the diode width) are patches that signoff applies to a copy, to the schematic and the layout script alike, with ``make gds`` as their build.
     - Whole run on the extracted core: the first is caught by test_forced_low (0 in all 150 samples), the second by hysteresis (40.2 to 53.3 mV, 5 of 10 values outside). Closed. A second entry, ``fault_comparator_ratio_model``, with the same patch and build, fails the own row model_hysteresis_max: the model's hysteresis reads 39.1 to 50.9 mV over the corners, 2 of 5 outside 15 to 45 mV. ``fault_testp_dead`` is listed under DR-11 and ``fault_counter_wrap`` under DR-2. Closed.
   * - RV-6
     - The CMFB's output device xmb was in triode at ss_cold (Vds 55 mV against a Vdsat of 80 mV, margin -25.5 mV at 1.35 V and -16 mV at 1.05 V), because the regular-Vt diode held VCMFB at 0.39 V. The output common mode sat 54 mV under VCMREF.
     - high
     - Low-Vt diode and common-mode load parts (the preamplifier's xm7b and xm8b redrawn with lvtn), a 15 uA source beside the diode so that the pair's gain into it doubles, the same load on xma's drain, lag resistor 1.2 to 1.5 kohm.
     - Operating-point deck of the schematic at ss_cold, 1.35 V: xmb has 0.50 V of Vds (margin 430 mV), and the output common mode sits 7 mV under VCMREF. ``cmfb_loop`` on the extracted core (whole run of ``.ci/run`` on a clean clone): phase margin 58.9 degrees (ff_cold, 1.05 V) to 71.7 degrees. ``headroom`` now includes xmt, xma, xmb and the two new sources in the locked row's device list. Closed.
   * - RV-7
     - The VCASN replica's source xspc was in triode at 1.35 V (margin -5.7 mV at ss_cold, -30 mV at ss_hot) and carried 8.7 uA, so VCASN clamped near VDD - 0.14 V instead of following VCT.
     - medium
     - xspc mirrors its own diode at a quarter of the loads' density (Vdsat 0.10 V at ss_hot). The replica's input device runs at a tenth of the pair's density and the resistor gives the rest of the drop (0.14 V at tt), so VCASN moves less between the resistor corners.
     - ``headroom`` on the extracted core (whole run): xspc's margin is 41.9 mV at ss_hot and 80.6 mV at ss_cold, both at 1.35 V, and it is the locked row's worst device at ss_hot. VCASN there is 1.478 V (VDD - 0.142 V), now set by the replica rather than by a source in triode. At plus 100 mV and 1.35 V the cascode M3 and the input device M1 have 20.1 and 40.7 mV at ss_hot and 36.4 and 26.9 mV at ff_hot (operating-point deck of the schematic). Closed.
   * - RV-8
     - signal_margin_mv and comp_margin_mv were nominal figures. In 30 samples at ss_hot, 1.35 V, on the extracted core they read -22.3 to 23.8 mV (6 of 30 below zero) and -11.9 to 23.8 mV (3 of 30 below zero).
     - high
     - Own rows signal_margin_mismatch and comp_margin_mismatch, 30 samples at ss_hot and ff_hot, both common modes. Three sizings (failure notes): the CMFB of RV-6, which cut the output common mode's sigma from 13.5 to 5.1 mV at ss_hot; VCMREF at 0.615 VDD, the VCASP branch in four units and the replica of RV-7; PMOS cascodes 40 to 60 um with their bias reference at the same density and VCASP raised.
     - Whole run: the stack's margin is 2.6 mV (ss_hot, 1.05 V) to 64.7 mV over all 120 samples, and the comparator's 20.6 to 97.2 mV. Costs: the bias draws 40 uA more (VCASP branch and the replica source's diode), while the comparator's output stage draws 55 uA less while OUT is low, because the shorter loads of the delay work hold DP higher (operating points of the schematic at tt, before and after), so the supply current at 400 Mb/s went from 0.693 to 0.696 mA at tt (``prbs``); the preamplifier grew from 1233.8 to 1314.6 um2, and the offset sigma at tt rose from 2.08 to 2.83 mV. Closed.
   * - RV-9
     - The delay rows were nominal. In 30 samples at ss_hot, 1.35 V, tplh read 1.355 to 1.438 ns, while the slow hot resistor crossing gave 1.47 ns without mismatch.
     - medium
     - Own rows delay_rise_mismatch and delay_fall_mismatch, 30 samples at ss_hot, both common modes; ``make crossings`` samples ``delay`` 30 times at the slow hot crossing.
     - Whole run: 1.264 to 1.412 ns rising and 1.273 to 1.380 ns falling. At the slow hot crossing (``make crossings``) 1.307 to 1.499 ns rising, the slowest in sample 15 at 1.05 V, and 1.301 to 1.457 ns falling. Closed as rows; the crossing's spread is carried under Delay.
   * - RV-10
     - The comparator's load rows were drawn A B B A on DN VDD DP VDD DN: DN had both outer strips and 4.79 um2 of drain against DP's 2.39 um2, and 9.5 fF of extracted wiring against 7.5 fF. Extraction carries no edge or stress parameter, so the mismatch samples could not show it.
     - medium
     - Each row is VDD, dummy, VDD DN VDD DP VDD, dummy, VDD, with DN and DP mirror images about the middle VDD strip; each device's two fingers sit either side of its own drain strip. The output-stage islands swapped, so that the DN and DP gate wiring has the same length.
     - ``signoff extract``: 2.51 um2 of drain on DN and on DP, 7.9 and 7.6 fF of wiring. In the same step the loads went from 0.47 to 0.40 um; with the old bias and CMFB, the extracted delay at ss_hot went from 1.393 and 1.352 ns to 1.315 and 1.295 ns, and the offset sigma at tt from 2.08 to 2.03 mV (``signoff sim`` of ``delay`` and of ``trip`` with 30 samples). Closed.
   * - DR-17
     - A 100 kohm from VCMREF to VCT would have let a line at 1.35 V pull VCMREF about 108 mV at 1.62 V, and the preamplifier's output common mode with it, where the stack has a few mV of signal margin. Open pads would have sat at 1.01 V, below the range.
     - high
     - VCT has its own string in silvar_idle, three 100 kohm units from a switch at VDD to VSS, tapped at 2/3 VDD (67 kohm Thevenin), opened in power-down. VCMREF keeps its own ladder.
     - Whole run on the extracted core with the string in place: ``headroom`` at every corner and both common modes, 42.2 mV or more at the operating point (ss_hot, 1.35 V) and 7.7 mV or more at plus and minus 100 mV in all 120 samples at ss_hot and ff_hot; ``prbs`` 0 errors with lock at every corner and both common modes. ``idle_open`` prints VCT 4 us after the driver is removed: 1.07 V (ss_cold, ss_hot, ff_hot, at 1.62 V), 1.19 V (tt) and 1.31 V (ff_cold). Closed.
   * - DR-18
     - The gate in the data path and the detector's load on the pads had no room: 30 ps was left at the slow hot crossing.
     - high
     - OUT = EN and (DEC or IDLE) as two NOR stages, MID = DEC nor IDLE and OUT = MID nor ENB, with IDLE's PMOS (20 um) and ENB's PMOS (16 um) at the rail in series with DEC's own devices, which keep their sizes; IDLE's and ENB's NMOS are 0.42 um. The detector senses the pads.
     - ``delay`` at ss_hot, 1.05 V, on the receiver before the modes and in the whole run after them (extracted core): 1.342 to 1.349 ns rising, 1.326 to 1.337 ns falling; 1.349 ns is the whole run's worst. The delay deck was shortened in the same work (it starts from the operating point and steps at 10 ps at most), and gives the same figures as the old one within 0.3 ps (``signoff sim`` of both at ss_hot, ss_cold and ff_cold). At the slow hot crossing (``signoff sim`` of ``signoff/hand/crossings.toml``): 1.402 to 1.410 ns, and 1.468 ns for the slowest of 30 samples. ``dcd`` 70 to 78 ps (ss_cold). The modes, the VCASP change of RV-12 included, cost 7 to 11 ps of the 30 ps. The detector loads each pad with 56 to 59 fF (AC run of silvar_idle alone at 100 MHz, schematic, tt, ss_cold and ff_hot), against a plan of 30 fF; behind about 26 ohm that is under 2 ps. Closed.
   * - DR-19
     - The trip and testshift benches would have measured the detector: the triangle stays inside the window longer than the assert time.
     - medium
     - Both benches read DEC, the comparator's decision, by net name. The datasheet says that OUT's static transfer includes the fail-safe.
     - ``trip`` and ``testshift`` at every corner and both common modes (``signoff sim``, extracted core), OUT on the receiver before the modes against DEC after them: hysteresis within 0.10 mV and offset within 0.05 mV at every point, test shifts 0.13 to 0.54 mV lower (51.4 to 69.0 mV). The shifts follow the VCASP change of RV-12. Closed.
   * - DR-20
     - A window sensed at the preamplifier's outputs would have closed its budget to plus or minus 10 % over the gain's spread.
     - medium
     - silvar_idle senses the pads. Each side is an NMOS pair whose tail sits under the device that must lose, with a resistor between the sources, so the side's edge is half the tail times the resistor whatever the pair's gm (RV-13).
     - ``idle_window`` with a 5 us triangle (whole run, extracted core): 41.2 (ff_cold, 1.35 V) to 61.9 mV (ss_hot, 1.35 V) on each side at every corner and both common modes, 50.8 to 51.3 mV at tt; in 30 samples at tt, ss_hot, ff_cold and ff_hot, both common modes, 28.3 (ff_cold) to 72.3 mV (ss_hot). A 500 ns triangle had read every edge 2.3 mV low, and its samples at tt and ff_hot alone had missed the two corners where the edges come nearest their limits (failure notes). The sigma over 30 samples is 4 to 5 mV, against the plan's 2 mV, so the sampled extremes stand only about 3 mV inside 25 and 75 mV after the source resistors were centred; with the 500 ns triangle at tt, 1.2 V, it fell from 3.5 to 3.8 mV to 2.5 to 2.7 mV with the mismatch of the loads switched off (scratch copies, kit's mult parameter), so the lvt loads give the largest part. At the resistor crossings 48.9 to 53.9 mV. ``fault_idle_one_side`` (the N side built without its source resistor) fails idle_window_low at every corner, 1.2 to 5.2 mV. Met in every sample; the sigma stays open as an aim.
   * - DR-21
     - Waking on an open line after a long standby left OUT undefined for microseconds while VCT recharged.
     - high
     - The assert filter's capacitor starts at VSS and is held there in power-down, so IDLE is set at power-up and on waking and released only by the first excursion outside the window; assert time 100 ns to 0.5 us.
     - ``wake_open`` at every corner (whole run): OUT high 0.67 to 1.40 ns after EN rises and never below half VDD after it while VCT charges from 0 to 1.06 to 1.31 V over 4 us. ``wake`` with a 400 Mb/s clock: the first of the right bits 142 to 209 ns after EN (ss_cold, 1.35 V). ``startup``: settling 0 ns at every corner. ``idle``: assert time 140 (ff_hot) to 238 ns (ss_cold), release 2.4 to 5.0 ns. Closed.
   * - RV-11
     - In power-down the VDD pin drew 3.1 uA at ff_hot. The comparator's low-Vt output devices sat at zero Vgs with their gates on DN and DP, which the diode loads pull to VDD, and leaked into the mirror diode and into DEC's pull-down.
     - high
     - The comparator's supply VDDC comes through a 240 um PMOS header in silvar_bias, off in power-down. The header and every PMOS switch that stands off the whole supply are 0.2 um long, since the kit's 0.15 um PMOS leaks about 20 nA/um at ff_hot.
     - ``standby`` (whole run): 0.019 uA at ff_hot, under 0.001 uA at the other corners; at ff, 1.98 V, 85 C by hand 0.022 uA. The header drops 3 to 8 mV over the corners: 7.0 mV at tt with the comparator's inputs balanced (0.40 mA) and 3.3 mV with 100 mV in (0.19 mA) (operating points of the receiver with the extracted core, scratch deck). ``fault_standby_string`` (the VCMREF ladder tied to VDD) fails standby_current at every corner, 6.7 to 10.8 uA. Closed.
   * - RV-12
     - Adding the modes' devices changed every mismatch draw, and signal_margin_mismatch read -6.7 mV (ss_hot, 1.05 V, sample 12), 4 of 120 below zero, with the PMOS cascode M5 the limit. The first switches at the top of the VCASP resistor and of the VCMREF ladder also dropped 25 and 37 mV at ss_hot.
     - high
     - Switches widened to 40 and 20 um (5 and 2 mV), and the VCASP resistor from 20.8 to 19 um, so that VCASP rises and the room at the top of the output swing moves from the loads (78 mV nominal at ss_hot) to the cascodes (20.5 mV). At 18 um the loads' low-Vt CMFB part became the limit at ff_hot (3.6 mV).
     - Whole run: signal_margin_mismatch 7.7 mV (ss_hot, 1.35 V, sample 9) to 63.9 mV over 120 samples, comp_margin_mismatch 17.0 to 96.2 mV, headroom 42.2 mV (ss_hot, 1.35 V). Closed.
   * - RV-13
     - The first detector, with a plain mirror load and a long gain device on each side, missed every bit of a 400 Mb/s clock, so IDLE asserted during data and OUT stuck high (``wake`` at tt).
     - high
     - A resistor between each side's drains holds XP within 0.13 to 0.22 V above the diode with the line idle and 0.16 to 0.22 V below it at 100 mV beyond the edge, the gain device is at the loads' length and, at its trip, about their current per square, the tail is three IREF units under one device, and the NOR of the two sides has a low threshold (failure notes).
     - ``wake``, ``dcd``, ``prbs`` and ``prbs800`` at every corner in the whole run, with IDLE never asserted during data: all rows met. The detector and the VCT string draw 66 uA at tt with the line idle (two tails of 28.7 uA, 1.5 uA in each gain stage and 5.5 uA in the string; operating point of the schematic) and about 70 uA while a side is outside, against the plan's 60 uA; the supply current at 400 Mb/s rose from 0.686 and 0.696 to 0.757 and 0.767 mA. Closed.
   * - Delay
     - The slow hot crossing left 30 ps of the 1.5 ns for the gate, the detector's load and the macro's wiring.
     - medium
     - Aim: 1.20 ns at ss_hot, 1.30 ns at the slow hot crossing and 1.40 ns for the worst of 30 samples. Comparator loads 0.47 to 0.40 um (ratio 1.75), and the buffer's first inverter 1.5 and 3 um to 2.5 and 5 um. Tried and dropped: a 20 % larger comparator tail (20 ps on the schematic, the comparator's margin 13 mV lower and its hysteresis 10 % higher), loads 0.35 um at a ratio of 1.81 (the hysteresis spread over the corners widened, 17 mV at ff_hot), and the comparator's output stage at 0.6 and 0.8 of its size (no gain: the latch got faster and the output stage slower).
     - Whole run: 1.342 ns at ss_hot, from 1.393 ns; the worst of 30 samples there 1.412 ns. ``make crossings``: 1.402 ns at the slow hot crossing, from 1.47 ns, and 1.499 ns for the slowest of its 30 samples. The aim is missed, and the wider PMOS cascodes of RV-8 took back about 20 ps of what the loads gave. The spread over samples at the crossing (190 ps) is wider than at ss_hot (150 ps) and was not traced to its devices; the offset sigma, which the comparator's loads now dominate (2.40 mV on the schematic at tt, 1.39 mV with the comparator's mismatch switched off), rose with the shorter loads. ``prbs800`` passes at every corner and both common modes as own rows. Open as an aim; every delay row is met. With the modes in place (DR-18): 1.349 ns at ss_hot, 1.392 to 1.400 ns for the worst of 30 samples there, 1.410 ns at the slow hot crossing and 1.468 ns for the slowest of its 30 samples. Those samples are new draws, because the modes' devices change every draw.
   * - DR-22
     - At ss_hot the termination is 124.4 ohm against 125 ohm, and the heads, contacts and straps of a drawn termination add about 0.7 ohm that a capacitance-only extraction hides.
     - high
     - For the drawing of the termination: segments about 1 % lower, the cell extracted with resistance, the pad straps counted from the drawing.
     - Open: the termination is not drawn yet. ``term`` (whole run, schematic block): 90.8 (ff_cold) to 124.4 ohm (ss_hot).
   * - DR-23
     - A new extraction redraws every mismatch sample, and a met row whose worst sample sits a few millivolts inside its limit can fail on a redraw alone.
     - high
     - Each sampled row's nominal four of its own sigmas inside its limits at its worst corner. The test shifts' sigma fell from 3.4 to 3.8 mV to 2.0 mV with the VBP reference in four units, and the stack's signal margin rose by 6.6 to 6.8 mV (schematic) with a 5 % lower preamplifier gain (CMFB divider 1.56 kohm, comparator ratio 1.73), failure notes.
     - Whole run, extracted core, nominal at the worst corner over that corner's sigma: signal margin 4.5 (ss_hot, 1.05 V) and 4.7 sigmas (ss_hot, 1.35 V), from 3.9 and 3.5; comparator margin 6.8; hysteresis 7.9 (ss_hot) and 8.1 (ff_hot); test shifts 9.6; delay 8.4. Second draw (``signoff sim --seed 2``, outside CI): the worst samples moved by 0.5 mV (hysteresis, 18.8 mV), 2.5 mV (signal margin, 6.3 mV), 4.1 mV (comparator margin, 19.9 mV) and 17 ps (delay, 1.366 ns), all inside their limits; the window's positive edge reached 76.2 mV at ss_hot, over 75 mV, where the first draw read 67.9 mV. On the second draw the stack margin at ff_hot, 1.35 V stands 3.9 of that draw's sigmas inside (sigma 7.0 mV against 5.3 mV on the first draw), and every other row four or more. The window's edges stand 3.1 to 4.0 sigmas inside at ss_hot and are left to the detector's repair. Met on the first draw except the window; the stack margin at ff_hot is at the edge of the aim.
   * - DR-24
     - The delay margin sat at the slow hot crossing, 1.468 to 1.499 ns for the worst of 30 samples, with no room for drawing the other cells.
     - high
     - Up to 1.1 mA at tt for speed. The comparator's tail went from 200 to 400 uA, its pair from 10 to 20 um and its loads 1.8 times wider, since the latched diode carries the whole tail (failure notes). Aims: 1.25 ns nominal at ss_hot, 1.35 ns for the worst of 30 samples there, 1.40 ns for the worst of 30 at the slow hot crossing.
     - Whole run, extracted core: 1.309 and 1.293 ns at ss_hot, from 1.349 and 1.337 ns; the worst of 30 samples there 1.349 ns, from 1.400 ns. ``make crossings``: 1.347 ns at the slow hot crossing, from 1.410 ns, and 1.389 ns for the slowest of its 30 samples, from 1.468 ns (1.419 ns in a second draw); its hysteresis 44.1 mV, from 43.1 mV. Supply current 0.986 and 0.997 mA at tt, from 0.757 and 0.767 mA. The nominal aim is missed after the four sizings in the failure notes; the fastest sizing that kept the comparator's pair in saturation is the one built. Open as an aim for the nominal delay; every delay row is met.
   * - DR-25
     - The model bench would not simulate a drawn top cell: its receiver deck includes spice/silvar_rx.spice itself.
     - medium
     - For the top cell: the model's decks take silvar_rx from signoff's netlist and fail on a schematic cell.
     - Open: the top cell is not drawn. The model's thresholds now come from their own short bench, ``thresholds``, which includes no receiver.
   * - DR-26
     - CI had no room for the third stage: 1410 of 1800 s, 1366 s of it in silvar.toml, and the model's fault alone 800 s.
     - high
     - The model's thresholds in a short command bench, ``thresholds`` (about 4 s a corner against 180 s for the model bench), with the model's faults aimed at it; the trip bench's ramp slow only within half its peak; the window bench at a point every 1 mV; the three configurations run side by side. A DC sweep of the window was tried and dropped (failure notes).
     - ``.ci/run`` on a fresh clone with an empty HOME: 18 min 49 s, silvar.toml 1126 s (spec check 1052 s, faults check 74 s), core.toml 19 s and schematic.toml 79 s beside it, all SIGNOFF PASS; from 30 min 18 s, with silvar.toml at 1746 s. ``make check`` in the work tree: 17 min 1 s. Closed for this stage; the drawing stages time their benches again.

