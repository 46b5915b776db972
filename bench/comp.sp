silvar comp: the comparator alone, trip points at its own inputs

* triangle about VCMREF, where the CMFB holds the preamplifier's outputs:
* -vpeak up to +vpeak and back, 1.4 us each way
.param vpeak=0.15
.param tramp=1.4u
.csparam half={vdd/2}
.csparam tturn={100n+tramp}

vdd vdd 0 {vdd}
iref vdd vbn dc 10u
vct vct 0 dc 1.2
xbias vbn vct vbp vcasn vcasp vcmref vddcmp vdd vdd 0 silvar_bias

* the preamplifier's outputs seen through the CMFB divider's 1.56 kohm
vramp ramp 0 pwl(0 -1 100n -1 {100n+tramp} 1 {100n+2*tramp} -1)
esp sp vcmref ramp 0 {vpeak/2}
esn sn vcmref ramp 0 {-vpeak/2}
rsp sp inp 1.56k
rsn sn inn 1.56k
cwp inp 0 10f
cwn inn 0 10f
cwo dec 0 10f

* comparator, output buffer and the checker's first flip-flop
xcmp inp inn dec vbn vddcmp 0 silvar_comp
xbuf dec 0 vdd out vdd 0 silvar_buf
vddc vddc 0 {vdd}
cwire out 0 5f
xload 0 out 0 0 vddc vddc q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save out inp inn
tran 1n 2.9u
let vin = v(inp) - v(inn)
meas tran t_rise when v(out) = half rise = 1 td = 100n
meas tran t_fall when v(out) = half fall = 1 td = $&tturn
meas tran up find vin at = t_rise
meas tran down find vin at = t_fall
let rise_mv = 1000*up
let fall_mv = 1000*down
let offset_mv = (rise_mv + fall_mv)/2
let hysteresis_mv = rise_mv - fall_mv
echo "trip_rise_mv = $&rise_mv"
echo "trip_fall_mv = $&fall_mv"
echo "offset_mv = $&offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
.end
