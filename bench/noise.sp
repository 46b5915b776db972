silvar noise: input-referred noise of the preamplifier at the comparator input

.param vcm=1.2

vdd vdd 0 {vdd}
* differential drive from one source, so .noise can refer to it
vcmsrc cm 0 dc {vcm}
vin din 0 dc 0 ac 1
esp sp cm din 0 0.5
esn sn cm din 0 -0.5
rsp sp padp 50
rsn sn padn 50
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
op
ac lin 1 1k 1k
let gain = abs(v(xrx.outp) - v(xrx.outn))/abs(v(padp) - v(padn))
let gain0 = gain
echo "preamp_gain = $&gain0"
noise v(xrx.outp, xrx.outn) vin dec 20 1k 10g
setplot noise2
let vn_mv = 1000*onoise_total/ac1.gain0
echo "vn_mv = $&vn_mv"
.endc
.end
