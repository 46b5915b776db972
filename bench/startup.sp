silvar startup: supply and reference ramped from zero with data running

.param vcm=1.2
.param vd=0.1
.csparam half={vdd/2}
* largest time step; the bench reads OUT at the middle of each bit
.param tmax=100p
.csparam tmax={tmax}

* VDD and IREF rise together over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 10u)

* 1010 at 400 Mb/s from the start: bit k is +1 for even k, from 2 ns
vpat pat 0 pulse(-1 1 2n 100p 100p 2.4n 5n)
xsrc pat padp padn lvds_source vcm={vcm} vd={vd}
.include $ROOT/bench/lvds_source.inc
cct vct 0 10p

vtp testp 0 dc 0
vtn testn 0 dc 0
xrx padp padn vct out idle testp testn vdd iref vdd 0 silvar_rx
.include $ROOT/spice/silvar_rx.spice
vddc vddc 0 {vdd}
cwire out 0 5f
xload 0 out 0 0 vddc vddc q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save out padp padn
tran 20p 3u 0 $&tmax

* sample each bit 2.15 ns after it starts; the output follows from the bit
* after the last wrong sample
let last_wrong = 0
let k = 0
while k < 1190
  let ts = 2n + 2.5n*k + 2.15n
  let sample = -1
  meas tran sample find v(out) at = $&ts
  if sample < -0.5
    echo "startup: no output sample at $&ts"
    quit 1
  end
  let even = 1 - (k - 2*floor(k/2))
  let wrong = 0
  if even > 0.5
    if sample < half
      let wrong = 1
    end
  else
    if sample > half
      let wrong = 1
    end
  end
  if wrong > 0.5
    let last_wrong = ts
    if k > 1150
      echo "startup: the output still misses bits at the end of the run"
      quit 1
    end
  end
  let k = k + 1
end
if last_wrong = 0
  echo "startup: the output never missed a bit, so the ramp was not seen"
  quit 1
end
let last_miss_ns = 1e9*last_wrong
echo "last_miss_ns = $&last_miss_ns"
let settle_ns = 1e9*(last_wrong + 2.5n - 1u)
if settle_ns < 0
  let settle_ns = 0
end
let vpad = abs(v(padp) - v(padn))
meas tran vdiff_max max vpad from = 2u to = 3u
let vdiff_mv = 1000*vdiff_max
echo "vdiff_mv = $&vdiff_mv"
echo "settle_ns = $&settle_ns"
.endc
.end
