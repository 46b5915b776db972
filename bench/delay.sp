silvar delay: propagation delay for 100 mV steps after a settled state

.param vcm=1.2
.param vd=0.1
.csparam half={vdd/2}
* Largest time step. The delays moved by under 1 ps from 2 ps to 10 ps,
* and the run took a quarter of the time.
.param tmax=10p
.csparam tmax={tmax}

vdd vdd 0 {vdd}
* -1 from the operating point to 10 ns, +1 for 40 ns, then -1, with 100 ps
* edges at the source
vstep step 0 pwl(0 -1 10n -1 10.1n 1 50n 1 50.1n -1)

xsrc step padp padn lvds_source vcm={vcm} vd={vd}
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
tran 2p 55n 0 $&tmax
let vin = v(padp) - v(padn)
meas tran in_rise when vin = 0 rise = 1 td = 5n
meas tran out_rise when v(out) = half rise = 1 td = 5n
meas tran in_fall when vin = 0 fall = 1 td = 45n
meas tran out_fall when v(out) = half fall = 1 td = 45n
meas tran v_settled find vin at = 49n
let tplh_ns = (out_rise - in_rise)*1e9
let tphl_ns = (out_fall - in_fall)*1e9
let vdiff_mv = 1000*v_settled
echo "vdiff_mv = $&vdiff_mv"
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
.endc
.end
