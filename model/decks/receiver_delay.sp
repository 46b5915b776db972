silvar model receiver_delay: the whole receiver's delay for 100 mV steps, against which the model is judged

.param vd=0.1

* -1 for 25 ns, +1 for 25 ns, then -1, with 100 ps edges at the source
vstep step 0 pwl(0 -1 25n -1 25.1n 1 50n 1 50.1n -1)
xsrc step padp padn lvds_source vcm={vcm} vd={vd}
.include $ROOT/bench/lvds_source.inc
cct vct 0 10p

vdd vdd 0 {vdd}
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
set wr_singlescale
set wr_vecnames
save out padp padn
tran 2p 70n
let vin = v(padp) - v(padn)
let vout = v(out)
wrdata receiver_delay.txt vin vout
.endc
.end
