* PRBS7 run shared by the prbs and prbs800 benches: source, checker and
* monitor under d_cosim, pad drive, receiver and its flip-flop load

* source, checker and run monitor
abridge [txclk rxclk rxq] [txclk_d rxclk_d rxq_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
abench [txclk_d rxclk_d rxq_d] [txbit_d lock_d done_d ok_d e7 e6 e5 e4 e3 e2 e1 e0 l7 l6 l5 l4 l3 l2 l1 l0 t8 t7 t6 t5 t4 t3 t2 t1 t0] prbs
.model prbs d_cosim simulation="ivlng" sim_args=["$ROOT/build/tb/prbs_bench.vvp"]
+ lib_args=["/usr/local/lib/ngspice/libvvp.so"] delay=10p
adrive [txbit_d] [bit] line_driver
.model line_driver dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p

* pad drive, held at -vd when stuck and at zero until idle_time
bsig sig 0 v = ({idle_time} > 0 ? min(1, max(0, (time - {idle_time})/100p)) : 1)*((1-{stuck})*(2*v(bit)-1) - {stuck})
xsrc sig padp padn lvds_source vcm={vcm} vd={vd}
.include $ROOT/bench/lvds_source.inc
cct vct 0 10p

* receiver; IREF is fed from the receiver's own supply
iref vdd iref dc 10u
vtp testp 0 dc 0
vtn testn 0 dc 0
xrx padp padn vct out idle testp testn vdd iref vdd 0 silvar_rx
.include $ROOT/spice/silvar_rx.spice

* the checker's first flip-flop, on its own supply, plus its wire
cwire out 0 5f
xsample rxclk out 0 0 vddc vddc rxq sky130_fd_sc_hd__dfxtp_1

* digital results as voltages
aread [lock_d done_d ok_d e7 e6 e5 e4 e3 e2 e1 e0 l7 l6 l5 l4 l3 l2 l1 l0 t8 t7 t6 t5 t4 t3 t2 t1 t0] [vlock vdone vok ve7 ve6 ve5 ve4 ve3 ve2 ve1 ve0 vl7 vl6 vl5 vl4 vl3 vl2 vl1 vl0 vt8 vt7 vt6 vt5 vt4 vt3 vt2 vt1 vt0] readout
.model readout dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1p t_fall=1p

.csparam half={vdd/2}
.csparam stuck={stuck}
.csparam idle_time={idle_time}
.csparam tmax={tmax}

.control
set num_threads=1
save vdone vok ve7 ve6 ve5 ve4 ve3 ve2 ve1 ve0 vl7 vl6 vl5 vl4 vl3 vl2 vl1 vl0 vt8 vt7 vt6 vt5 vt4 vt3 vt2 vt1 vt0 i(vdd) padp padn out txclk rxclk
tran 10p $&tstop 0 $&tmax

let last = length(time) - 1
let count = floor(128*v(ve7) + 64*v(ve6) + 32*v(ve5) + 16*v(ve4) + 8*v(ve3) + 4*v(ve2) + 2*v(ve1) + v(ve0) + 0.5)
let lead = floor(128*v(vl7) + 64*v(vl6) + 32*v(vl5) + 16*v(vl4) + 8*v(vl3) + 4*v(vl2) + 2*v(vl1) + v(vl0) + 0.5)
let toggles = floor(256*v(vt8) + 128*v(vt7) + 64*v(vt6) + 32*v(vt5) + 16*v(vt4) + 8*v(vt3) + 4*v(vt2) + 2*v(vt1) + v(vt0) + 0.5)
let finished = floor(v(vdone)[last] + 0.5)
if finished < 1
  echo "prbs: the run ended before the monitor raised hold"
  quit 1
end

* A lead-in error after lock counts twice, in the counter and in the direct
* compare. When lock was late or dropped, the counted bits were not all
* checked, so all 254 count as errors.
let locked = floor(v(vok)[last] + 0.5)
let errors = count[last] + lead[last] + 254*(1 - locked)
let transitions = toggles[last]
echo "errors = $&errors"
echo "locked = $&locked"
echo "transitions = $&transitions"

* supply current and largest pad differential over the counted window
let t_start = 1n + idle_time + tsample + (4 + 48)*ui
let t_end = 1n + idle_time + tsample + (4 + 48 + 254)*ui
meas tran idd_avg avg i(vdd) from=$&t_start to=$&t_end
let idd_ma = -1000*idd_avg
echo "idd_ma = $&idd_ma"
let vpad = abs(v(padp) - v(padn))
meas tran vdiff_max max vpad from=$&t_start to=$&t_end
let vdiff_mv = 1000*vdiff_max
echo "vdiff_mv = $&vdiff_mv"

* Where the sampling edge falls in the eye
* The monitor counts bits 51 to 304, which it reads on receive edges 52 to
* 305. Bit k leaves on transmit edge k and the flip-flop takes it on receive
* edge k, so that edge falls 0 to 1 bit after OUT moves to bit k when the
* right bit is taken. Clocks and OUT are timed at VDD/2. The pads held by
* stuck have no transitions, so the eye is left out.
* A meas that finds nothing keeps its old value, so each one is primed with 0
* and checked, and its printout goes to /dev/null to keep it out of the
* figures.
if stuck < 0.5
  let t_tx = 0
  let t_rx = 0
  meas tran t_tx when v(txclk)=$&half rise=1 > /dev/null
  meas tran t_rx when v(rxclk)=$&half rise=1 > /dev/null
  if t_tx = 0 or t_rx = 0
    echo "prbs: no clock edge found"
    quit 1
  end

* pad crossings from half a bit before transmit edge 51 to half a bit before 305
  let vin = v(padp) - v(padn)
  let w_start = t_tx + (4 + 48 - 1.5)*ui
  let w_end = t_tx + (4 + 48 + 254 - 1.5)*ui
  let points = length(time)
  let high = vin gt 0
  let flips = abs(high[1,points-1] - high[0,points-2])
  let inside = (time[1,points-1] gt w_start) * (time[1,points-1] lt w_end)
  let crossings = floor((points - 1)*mean(inside*flips) + 0.5)
  if crossings < 1
    echo "prbs: no pad transition in the counted window"
    quit 1
  end
  let level = 0
  meas tran level find vin at=$&w_start > /dev/null
  if level = 0
    echo "prbs: no pad level at the window start"
    quit 1
  end

* Each pad crossing is paired with the first OUT crossing in the same
* direction after it. At 800 Mb/s the delay can exceed a bit, so the first
* OUT crossing of either direction may belong to the bit before.
  let rising = level lt 0
  let delay_sum = 0
  let phase_sum = 0
  let phase_min = 1e3
  let phase_max = -1e3
  let j = 0
  while j < crossings
    let j = j + 1
    let t_pad = 0
    meas tran t_pad when vin=0 cross=$&j td=$&w_start > /dev/null
    if t_pad = 0
      echo "prbs: pad crossing $&j of $&crossings not found"
      quit 1
    end
    let t_out = 0
    if rising > 0.5
      meas tran t_out when v(out)=$&half rise=1 td=$&t_pad > /dev/null
    else
      meas tran t_out when v(out)=$&half fall=1 td=$&t_pad > /dev/null
    end
    if t_out = 0 or t_out - t_pad > 2*ui
      echo "prbs: OUT did not follow the pad crossing at $&t_pad s"
      quit 1
    end
    let k = floor((t_pad - t_tx)/ui + 0.5)
    let phase = (t_rx + k*ui - t_out)/ui
    if phase < phase_min
      let phase_min = phase
    end
    if phase > phase_max
      let phase_max = phase
    end
    let delay_sum = delay_sum + t_out - t_pad
    let phase_sum = phase_sum + phase
    let rising = 1 - rising
  end
  let delay_ns = 1e9*delay_sum/crossings
  let sample_phase_ui = phase_sum/crossings
  echo "delay_ns = $&delay_ns"
  echo "sample_phase_ui = $&sample_phase_ui"
  echo "sample_phase_min_ui = $&phase_min"
  echo "sample_phase_max_ui = $&phase_max"
end
.endc
