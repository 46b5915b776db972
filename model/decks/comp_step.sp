silvar model comp_step: the comparator and buffer, delay against the comparator's own overdrive

* DRIVE: from the preamplifier's settled low output to each level above
* the rising trip point, and from its settled high output to each level
* below the falling one, as a PWL that the model writes
.include step.inc
.csparam tstop={stop}

vdd vdd 0 {vdd}
iref vdd vbn dc 10u
vct vct 0 dc 1.2
xbias vbn vct vbp vcasn vcasp vcmref vddcmp vdd vdd 0 silvar_bias

* driven stiffly: the preamplifier's output impedance and the comparator's
* input capacitance are already in the preamplifier's bandwidth
esp sp vcmref drive 0 0.5
esn sn vcmref drive 0 -0.5
rsp sp inp 50
rsn sn inn 50
cwp inp 0 10f
cwn inn 0 10f
cwo dec 0 10f

xcmp inp inn dec vbn vddcmp 0 silvar_comp
xbuf dec 0 vdd out vdd 0 silvar_buf
vddc vddc 0 {vdd}
cwire out 0 5f
xload 0 out 0 0 vddc vddc q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out dec inp inn
tran 2p $&tstop
let vin = v(inp) - v(inn)
let vdec = v(dec)
let vout = v(out)
wrdata comp_step.txt vin vdec vout
.endc
.end
