silvar model preamp_pattern: the preamplifier's output over 48 bits of PRBS7 at 400 Mb/s, 100 mV

.param vd=0.1

* SIG: 48 bits of PRBS7 from the all-ones seed with 100 ps edges, 10 ns
* after a settled low state, as a PWL that the model writes
.include pattern.inc
xsrc sig padp padn lvds_source vcm={vcm} vd={vd}
.include $ROOT/bench/lvds_source.inc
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
cwpp padp 0 20f
cwpn padn 0 20f
cwp outp 0 10f
cwn outn 0 10f
cwo dec 0 10f
vddc vddc 0 {vdd}
cwire out 0 5f
xload 0 out 0 0 vddc vddc q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save padp padn outp outn
tran 5p 132n
let vin = v(padp) - v(padn)
let vpre = v(outp) - v(outn)
wrdata preamp_pattern.txt vin vpre
.endc
.end
