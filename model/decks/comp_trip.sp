silvar model comp_trip: the comparator alone, slow triangle about VCMREF

* -vpeak up to +vpeak and back, 1.4 us each way, through the divider's 1.56 kohm
.param vpeak=0.15
.param tramp=1.4u

vdd vdd 0 {vdd}
iref vdd vbn dc 10u
vct vct 0 dc 1.2
xbias vbn vct vbp vcasn vcasp vcmref vddcmp vdd vdd 0 silvar_bias

vramp ramp 0 pwl(0 -1 100n -1 {100n+tramp} 1 {100n+2*tramp} -1)
esp sp vcmref ramp 0 {vpeak/2}
esn sn vcmref ramp 0 {-vpeak/2}
rsp sp inp 1.56k
rsn sn inn 1.56k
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
save out inp inn
tran 1n 2.9u
let vin = v(inp) - v(inn)
let vout = v(out)
wrdata comp_trip.txt vin vout
.endc
.end
