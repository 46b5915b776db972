silvar model preamp_ac: the preamplifier's gain and bandwidth with its CMFB

* pads at the common mode through 50 ohm, 1 V of differential AC between them
vsp sp 0 dc {vcm} ac 0.5
vsn sn 0 dc {vcm} ac 0.5 180
rsp sp padp 50
rsn sn padn 50
cct vct 0 10p

vdd vdd 0 {vdd}
iref vdd vbn dc 10u

xterm padp padn vct 0 silvar_term
xbias vbn vct vbp vcasn vcasp vcmref vddcmp vdd vdd 0 silvar_bias
xpa padp padn outp outn vcmfb vbn vbp vcasn vcasp 0 0 vdd 0 silvar_preamp
xcm outp outn vcmref vcmfb vbn vbp vdd vdd 0 silvar_cmfb
xcmp outp outn dec vbn vddcmp 0 silvar_comp
xbuf dec 0 vdd out vdd 0 silvar_buf
cwcm vcmfb 0 15f
cwp outp 0 10f
cwn outn 0 10f
cwo dec 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 100k 10g
let gain = abs(v(outp) - v(outn))/abs(v(padp) - v(padn))
wrdata preamp_ac.txt gain
.endc
.end
