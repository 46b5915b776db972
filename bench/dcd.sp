silvar dcd: duty-cycle distortion of a 1010 pattern at 400 Mb/s

.param vcm=1.2
.param vd=0.1
.csparam half={vdd/2}
* largest time step; 2 to 10 ps moved the figure by under 2 ps
.param tmax=10p
.csparam tmax={tmax}

vdd vdd 0 {vdd}
* 1010 at 400 Mb/s: a 200 MHz square wave with 100 ps edges
vclk pat 0 pulse(-1 1 2n 100p 100p 2.4n 5n)

xsrc pat padp padn lvds_source vcm={vcm} vd={vd}
.include $ROOT/bench/lvds_source.inc
cct vct 0 10p

iref vdd iref dc 10u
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
tran 2p 60n 0 $&tmax

* high and low times averaged over four periods after 30 ns of settling
meas tran r1 when v(out) = half rise = 1 td = 30n
meas tran r2 when v(out) = half rise = 2 td = 30n
meas tran r3 when v(out) = half rise = 3 td = 30n
meas tran r4 when v(out) = half rise = 4 td = 30n
meas tran r5 when v(out) = half rise = 5 td = 30n
meas tran f1 when v(out) = half fall = 1 td = $&r1
meas tran f2 when v(out) = half fall = 1 td = $&r2
meas tran f3 when v(out) = half fall = 1 td = $&r3
meas tran f4 when v(out) = half fall = 1 td = $&r4
let period = (r5 - r1)/4
let high = ((f1 - r1) + (f2 - r2) + (f3 - r3) + (f4 - r4))/4
let low = period - high
let dcd_ps = 1e12*abs(high - low)
let period_ns = 1e9*period
let vpad = abs(v(padp) - v(padn))
meas tran vdiff_max max vpad from = 30n to = 50n
let vdiff_mv = 1000*vdiff_max
echo "vdiff_mv = $&vdiff_mv"
echo "period_ns = $&period_ns"
echo "dcd_ps = $&dcd_ps"
.endc
.end
