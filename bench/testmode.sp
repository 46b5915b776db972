silvar testmode: pads shorted at 1.2 V, TESTN, TESTP, TESTN

.csparam vdd={vdd}
* largest time step; the states are read after each has settled
.param tmax=100p
.csparam tmax={tmax}

vdd vdd 0 {vdd}
* normal until 60 ns, TESTN to 120 ns, TESTP to 180 ns, TESTN to 240 ns
vtn testn 0 pwl(0 0 60n 0 60.1n {vdd} 120n {vdd} 120.1n 0 180n 0 180.1n {vdd})
vtp testp 0 pwl(0 0 120n 0 120.1n {vdd} 180n {vdd} 180.1n 0)

* both pads through 50 ohm to one 1.2 V source
vshort short 0 dc 1.2
rsp short padp 50
rsn short padn 50
cct vct 0 10p

iref vdd iref dc 10u
xrx padp padn vct out idle testp testn vdd iref vdd 0 silvar_rx
.include $ROOT/spice/silvar_rx.spice
vddc vddc 0 {vdd}
cwire out 0 5f
xload 0 out 0 0 vddc vddc q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save out xrx.outp xrx.outn
tran 50p 240n 0 $&tmax
let ocm = (v(xrx.outp) + v(xrx.outn))/2
meas tran ocm_normal find ocm at = 55n
meas tran ocm_testn find ocm at = 115n
meas tran ocm_testp find ocm at = 175n
meas tran out_testn find v(out) at = 115n
meas tran out_testp find v(out) at = 175n
meas tran out_testn_again find v(out) at = 235n

* a state counts only when the output was at the other level just before
let high = 0.9*vdd
let low = 0.1*vdd
let forced_high = 0
let forced_low = 0
if out_testn < low
  if out_testp > high
    let forced_high = 1
  end
end
if out_testp > high
  if out_testn_again < low
    let forced_low = 1
  end
end
let shift_n = 1000*abs(ocm_testn - ocm_normal)
let shift_p = 1000*abs(ocm_testp - ocm_normal)
let ocm_shift_mv = shift_n
if shift_p > shift_n
  let ocm_shift_mv = shift_p
end
echo "forced_high = $&forced_high"
echo "forced_low = $&forced_low"
echo "ocm_v = $&ocm_normal"
echo "ocm_v_testn = $&ocm_testn"
echo "ocm_v_testp = $&ocm_testp"
echo "ocm_shift_mv = $&ocm_shift_mv"
.endc
.end
