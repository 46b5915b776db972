silvar trip: input trip points from a slow differential triangle

.param vcm=1.2
* From -vpeak up to +vpeak and back. Every trip point lies within half of
* vpeak, so the ramp is slow only there, 0.114 mV/ns, and quick outside.
.param vpeak=0.08
.param tslow=700n
.csparam half={vdd/2}
.csparam vslow={vpeak/2}
.csparam tturn={200n+tslow}
.csparam tstop={350n+2*tslow}

vdd vdd 0 {vdd}
vramp ramp 0 pwl(0 -1 100n -1 150n -0.5 {150n+tslow} 0.5 {200n+tslow} 1
+ {250n+tslow} 0.5 {250n+2*tslow} -0.5 {300n+2*tslow} -1 {350n+2*tslow} -1)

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
tran 1n $&tstop
let vin = v(padp) - v(padn)
meas tran t_rise when v(xrx.dec) = half rise = 1 td = 100n
meas tran t_fall when v(xrx.dec) = half fall = 1 td = $&tturn
meas tran up find vin at = t_rise
meas tran down find vin at = t_fall
if abs(up) > vslow or abs(down) > vslow
  echo "trip: a trip point lies outside the slow part of the ramp"
  quit 1
end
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
