silvar model preamp_noise: output noise density of the preamplifier at the comparator's input

* differential drive from one source, so .noise can refer to it
vcmsrc cm 0 dc {vcm}
vin din 0 dc 0 ac 1
esp sp cm din 0 0.5
esn sn cm din 0 -0.5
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

* the default sparse solver: KLU breaks .noise
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp, outn) vin dec 20 1k 10g
setplot noise1
let density = onoise_spectrum
wrdata preamp_noise.txt density
.endc
.end
