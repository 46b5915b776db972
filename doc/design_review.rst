Design review
=============

The plan was reviewed before any circuit was designed, and a second reading of the plan and the specification added three cases (R2-1 to R2-3). Each finding below has the run that covers it. Unless a line says otherwise, the figures are from one whole ``signoff run signoff/silvar.toml`` on the schematic; a finding whose run belongs to a later part is marked open.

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
     - Cross-coupled ratio 2.1.
     - ``trip`` at tt: 27.4 mV at 1.05 V and 26.5 mV at 1.35 V. Closed. A sweep of silvar_comp on its own was not run.
   * - DR-2
     - With OUT stuck low the checker seeded seven zeros, locked and counted no errors, and a slip after lock was never recovered.
     - high
     - Never seed from seven zeros; drop lock and seed again after 8 errors in 32 bits; prbs prints transitions and requires lock by bit 40.
     - ``signoff sim signoff/silvar.toml prbs --corner tt --at vcm=1.2 --at stuck=1`` (pads held at -100 mV): locked = 0, transitions = 0. Closed at tt. The checker bench cases (constant lines, slip, saturation) are open, because that bench is not built yet.
   * - DR-3
     - Output swing at gain 4 and the comparator's pair at zero input left saturation at 1.62 V.
     - high
     - Gain about 3.5, VCMREF in the middle of the window, low-Vt comparator loads. As built: gain 2.8 at tt, VCMREF at 0.625 VDD, VCASN 0.24 V above the replica tail node, and a low-Vt comparator pair.
     - ``headroom``: comp_margin_mv is 32.7 mV or more at every corner. signal_margin_mv at plus and minus 100 mV is -8.0 mV at ss_hot and -3.0 mV at ff_hot, both at 1.35 V, and 6.9 mV or more elsewhere. Open: at the hot corners the input device that takes most of the tail current, or its cascode, is up to 8 mV into triode at the peak of the swing.
   * - DR-4
     - 70 uA injected into one output overran the CMFB part of the loads.
     - high
     - Each test pin steers a load slice from one output to the other.
     - ``testmode``: the output common mode moves 4.9 mV at most over the corners and 5.1 mV over 30 samples at tt. Closed.
   * - DR-5
     - The checker's compare, count and carry did not fit 2.5 ns at the slow corners.
     - medium
     - Registered error bit ahead of the counter; both slow Liberty files in the flow.
     - The error bit is registered in the RTL. The checker flow is not built yet. Open.
   * - DR-6
     - The delay budget left no room for extraction or the cold slow corner.
     - high
     - 0.9 ns at tt, at most 1.2 ns on the schematic at both slow corners.
     - ``delay``: 0.83 ns rising and 0.88 ns falling at tt; 0.83 and 0.92 ns at ss_cold; 0.99 and 1.06 ns at ss_hot; 0.90 and 0.92 ns at ff_hot (worst of the two common modes). Closed on the schematic; the extracted figures wait for the drawn core.
   * - DR-7
     - The CI time budget was not built from runs.
     - medium
     - Budget as runs times simulation time.
     - The whole ``signoff run`` took 4 min 24 s of wall time and 32.5 CPU minutes on 8 cores. Closed.
   * - DR-8
     - Hysteresis reached 45 mV at a resistor crossing, and the bottom of the stack had no corner.
     - medium
     - Target 25 mV, ff_hot added to the corners, crossings run by hand.
     - ``make crossings`` (``signoff sim`` of two corners written for the purpose: ss at 1.62 V and 85 C with low resistors, ff at 1.98 V and -20 C with high resistors), at 1.05 and 1.35 V. Hysteresis 39.8 and 40.1 mV at the slow crossing, 18.9 and 18.4 mV at the fast one. Headroom margin 13.0 and 10.6 mV, and 136.2 and 133.9 mV. Falling delay 1.08 and 1.10 ns, and 0.75 ns. ``headroom`` at ff_hot in the whole run: 58.9 mV. Closed for trip, headroom and delay; prbs, dcd and testmode were not run at the crossings.
   * - DR-9
     - The offset budget left out voff mismatch.
     - medium
     - Pair L 0.5 um and WL 20 um2, loads WL 20 um2 or more.
     - ``trip`` with 30 samples at tt in the whole run: 2.33 mV at 1.05 V and 2.31 mV at 1.35 V. At ss_hot, which the whole run does not sample, ``signoff sim signoff/silvar.toml trip --corner ss_hot --samples 30``: 2.31 and 2.35 mV. Closed on the schematic.
   * - DR-10
     - Two 50 ohm halves gave 86 ohm at ff_cold.
     - medium
     - 53.6 ohm halves of four parallel segments.
     - ``term``: 107.2 ohm at tt, 124.4 ohm at ss_hot, 90.8 ohm at ff_cold. Closed.
   * - DR-11
     - With TESTP run first, a dead TESTP source still read forced_high = 1.
     - medium
     - Order TESTN, TESTP, TESTN, and credit a state only after the other level.
     - The order and the rule are in ``testmode``. The planted fault that holds TESTP's switch off is not built yet. Open.
   * - R2-1
     - Nothing measured the test current: a slice mirror twice too large passed both forced states and still let a 90 mV offset through the tester.
     - high
     - ``testshift`` measures the trip midpoint's shift from each test pin, held to 40 to 80 mV at every corner.
     - ``testshift``: 60.9 mV for each pin at tt, 51.9 to 68.1 mV over the corners. Closed.
   * - R2-2
     - Ending the pattern made the checker count about 8 errors and drop lock before the host could read it.
     - high
     - A ``hold`` input, synchronous to the clock, freezes the lock flag, the counter and the pending error.
     - The prbs bench raises hold after the last counted error and reads the result later. The checker bench case (hold, end the pattern, require lock and zero errors) is not built yet. Open.
   * - R2-3
     - The PRBS rows could pass with errors while the checker was still acquiring, or with a late lock.
     - high
     - A lead-in of 48 bits, then 254 counted bits; hold after the last counted error; locked = 1 only when lock came by bit 40 and held through all 254; lead-in bits compared directly and added to the errors; when lock was late or dropped, all 254 counted bits count as errors.
     - ``prbs`` at every corner and both common modes: errors = 0, locked = 1. Closed.
