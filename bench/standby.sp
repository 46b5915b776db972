silvar standby: EN low with data on the pads

.param vcm=1.2
.param vd=0.1
.csparam tenth={vdd/10}

* VDD pin alone; IREF comes from its own supply, so the pin's current excludes it
vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref dc 10u
ven en 0 dc 0

* 1010 at 400 Mb/s on the pads
vpat pat 0 pulse(-1 1 2n 100p 100p 2.4n 5n)
xsrc pat padp padn lvds_source vcm={vcm} vd={vd}
.include $ROOT/bench/lvds_source.inc
cct vct 0 10p

vtp testp 0 dc 0
vtn testn 0 dc 0
xrx padp padn vct out idle testp testn en iref vdd 0 silvar_rx
.include $ROOT/spice/silvar_rx.spice
vddc vddc 0 {vdd}
cwire out 0 5f
xload 0 out 0 0 vddc vddc q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save i(vdd) out idle
tran 20p 62n

* current over ten whole periods of the pattern, so the charge that the
* pads couple into the supply averages out
meas tran idd_avg avg i(vdd) from = 12n to = 62n
let standby_ua = -1e6*idd_avg
meas tran out_max max v(out) from = 0 to = 62n
meas tran idle_max max v(idle) from = 0 to = 62n
let out_low = out_max lt tenth
let idle_low = idle_max lt tenth
let out_max_mv = 1000*out_max
let idle_max_mv = 1000*idle_max
echo "standby_ua = $&standby_ua"
echo "out_max_mv = $&out_max_mv"
echo "idle_max_mv = $&idle_max_mv"
echo "out_low = $&out_low"
echo "idle_low = $&idle_low"
.endc
.end
