silvar cmfb_loop: common-mode loop gain, broken at VCMFB

.param vcm=1.2

* pads at the common mode through 50 ohm, no differential
vsp sp 0 dc {vcm}
vsn sn 0 dc {vcm}
rsp sp padp 50
rsn sn padn 50
cct vct 0 10p

vdd vdd 0 {vdd}
iref vdd vbn dc 10u

* the receiver's blocks, with the loop opened between the CMFB output (amp)
* and the load gates (gates) for Middlebrook's voltage and current injection
xterm padp padn vct 0 silvar_term
xbias vbn vct vbp vcasn vcasp vcmref vddcmp vdd vdd 0 silvar_bias
xpa padp padn outp outn gates vbn vbp vcasn vcasp 0 0 vdd 0 silvar_preamp
xcm outp outn vcmref amp vbn vbp vdd vdd 0 silvar_cmfb
xcmp outp outn dec vbn vddcmp 0 silvar_comp
xbuf dec 0 vdd out vdd 0 silvar_buf
cwcm amp 0 15f
cwp outp 0 10f
cwn outn 0 10f
cwo dec 0 10f

vsense_amp amp inj_a dc 0
vinj inj_a inj_b dc 0 ac 0
iinj 0 inj_b dc 0 ac 0
vsense_gates inj_b gates dc 0

.control
set num_threads=1
op

* voltage injection
alter vinj ac = 1
ac dec 40 10k 10g
let tv = -v(amp)/v(gates)

* current injection
alter vinj ac = 0
alter iinj ac = 1
ac dec 40 10k 10g
let ti = i(vsense_amp)/i(vsense_gates)

let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = abs(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag = 1 fall = 1
meas ac phase_at_fc find tph at = fc
let lf = tmag[0]
let pm = 180 + phase_at_fc
let fc_mhz = fc/1e6
echo "dc_gain = $&lf"
echo "crossover_mhz = $&fc_mhz"
echo "phase_margin_deg = $&pm"
.endc
.end
