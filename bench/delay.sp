silvar delay: propagation delay for 100 mV steps after a settled state

.param vcm=1.2
.param vd=0.1
.csparam half={vdd/2}

vdd vdd 0 {vdd}
* -1 for 40 ns, +1 for 40 ns, then -1, with 100 ps edges at the source
vstep step 0 pwl(0 -1 40n -1 40.1n 1 80n 1 80.1n -1)

xsrc step padp padn lvds_source vcm={vcm} vd={vd}
.include $ROOT/bench/lvds_source.inc
cct vct 0 10p

iref vdd iref dc 10u
vtp testp 0 dc 0
vtn testn 0 dc 0
xrx padp padn vct out testp testn iref vdd 0 silvar_rx
.include $ROOT/spice/silvar_rx.spice
vddc vddc 0 {vdd}
cwire out 0 5f
xload 0 out 0 0 vddc vddc q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save out padp padn
tran 2p 100n
let vin = v(padp) - v(padn)
meas tran in_rise when vin = 0 rise = 1 td = 30n
meas tran out_rise when v(out) = half rise = 1 td = 30n
meas tran in_fall when vin = 0 fall = 1 td = 70n
meas tran out_fall when v(out) = half fall = 1 td = 70n
meas tran v_settled find vin at = 79n
let tplh_ns = (out_rise - in_rise)*1e9
let tphl_ns = (out_fall - in_fall)*1e9
let vdiff_mv = 1000*v_settled
echo "vdiff_mv = $&vdiff_mv"
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
.endc
.end
