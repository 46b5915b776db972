silvar trip: input trip points from a slow differential triangle

.param vcm=1.2
* triangle from -vpeak up to +vpeak and back, 1.4 us each way
.param vpeak=0.08
.param tramp=1.4u
.csparam half={vdd/2}
.csparam tturn={100n+tramp}

vdd vdd 0 {vdd}
vramp ramp 0 pwl(0 -1 100n -1 {100n+tramp} 1 {100n+2*tramp} -1)

* pad drive through 50 ohm, scaled by a replica of the termination
xsrc ramp padp padn lvds_source vcm={vcm} vd={vpeak}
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

* The comparator's decision DEC is read by its net name. The triangle stays
* inside the fail-safe window for longer than the assert time, so OUT's
* static transfer includes the fail-safe and would show the detector.
save xrx.dec padp padn
tran 1n 2.9u
let vin = v(padp) - v(padn)
meas tran t_rise when v(xrx.dec) = half rise = 1 td = 100n
meas tran t_fall when v(xrx.dec) = half fall = 1 td = $&tturn
meas tran up find vin at = t_rise
meas tran down find vin at = t_fall
let rise_mv = 1000*up
let fall_mv = 1000*down
let offset_mv = (rise_mv + fall_mv)/2
let hysteresis_mv = rise_mv - fall_mv
echo "trip_rise_mv = $&rise_mv"
echo "trip_fall_mv = $&fall_mv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
