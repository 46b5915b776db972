silvar testshift: trip midpoint shift from each test pin

.param vcm=1.2
* triangle from -vpeak up to +vpeak and back, 1.2 us each way, three times:
* normal, with TESTP, with TESTN
.param vpeak=0.15
.csparam half={vdd/2}

vdd vdd 0 {vdd}
vramp ramp 0 pwl(0 -1 50n -1 1.25u 1 2.45u -1 2.5u -1 3.7u 1 4.9u -1 4.95u -1 6.15u 1 7.35u -1)
vtp testp 0 pwl(0 0 2.46u 0 2.47u {vdd} 4.92u {vdd} 4.93u 0)
vtn testn 0 pwl(0 0 4.92u 0 4.93u {vdd})

xsrc ramp padp padn lvds_source vcm={vcm} vd={vpeak}
.include $ROOT/bench/lvds_source.inc
cct vct 0 10p

iref vdd iref dc 10u
xrx padp padn vct out idle testp testn vdd iref vdd 0 silvar_rx
.include $ROOT/spice/silvar_rx.spice
vddc vddc 0 {vdd}
cwire out 0 5f
xload 0 out 0 0 vddc vddc q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1

* DEC, not OUT: the fail-safe would hold OUT high inside its window
save xrx.dec padp padn
tran 1n 7.35u
let vin = v(padp) - v(padn)

meas tran t_r0 when v(xrx.dec) = half rise = 1 td = 50n
meas tran t_f0 when v(xrx.dec) = half fall = 1 td = 1.25u
meas tran t_rp when v(xrx.dec) = half rise = 1 td = 2.5u
meas tran t_fp when v(xrx.dec) = half fall = 1 td = 3.7u
meas tran t_rn when v(xrx.dec) = half rise = 1 td = 4.95u
meas tran t_fn when v(xrx.dec) = half fall = 1 td = 6.15u
meas tran vr0 find vin at = t_r0
meas tran vf0 find vin at = t_f0
meas tran vrp find vin at = t_rp
meas tran vfp find vin at = t_fp
meas tran vrn find vin at = t_rn
meas tran vfn find vin at = t_fn

* TESTP pulls the trip points down, TESTN pushes them up
let mid_normal = 1000*(vr0 + vf0)/2
let shift_p_mv = mid_normal - 1000*(vrp + vfp)/2
let shift_n_mv = 1000*(vrn + vfn)/2 - mid_normal
echo "mid_mv = $&mid_normal"
echo "shift_p_mv = $&shift_p_mv"
echo "shift_n_mv = $&shift_n_mv"
.endc
.end
