silvar idle_window: the detector's window on each side, from a differential triangle

.param vcm=1.2
* +vpeak for 50 ns, down to -vpeak in tramp, then back up. The gain stages
* lag the input by a few ns, so a fast ramp reads each edge low: at 500 ns
* the edges read 2.3 mV under their values at 5 us. At 5 us an edge comes
* inside 0.7 to 1.0 mV below the level at which it goes out again, which
* bounds what is left of the lag.
.param vpeak=0.12
.param tramp=5u
.csparam half={vdd/2}
.csparam tdown={50n}
.csparam tup={50n+tramp}
.csparam tstop={50n+2*tramp}
* a point every 1 mV of the ramp; the edges are read between points
.csparam tstep={tramp/250}

vdd vdd 0 {vdd}
vramp ramp 0 pwl(0 1 50n 1 {50n+tramp} -1 {50n+2*tramp} 1)

xsrc ramp padp padn lvds_source vcm={vcm} vd={vpeak}
.include $ROOT/bench/lvds_source.inc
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
save padp padn xrx.xid.zp xrx.xid.zn
tran $&tstep $&tstop
let vin = v(padp) - v(padn)

* Each side's gain stage is high while the input is beyond that side's
* edge. Going down, P comes inside first and N goes outside later; going
* up, N comes inside first.
let t_pin = 0
let t_nout = 0
let t_nin = 0
let t_pout = 0
meas tran t_pin when v(xrx.xid.zp) = half fall = 1 td = $&tdown
meas tran t_nout when v(xrx.xid.zn) = half rise = 1 td = $&tdown
meas tran t_nin when v(xrx.xid.zn) = half fall = 1 td = $&tup
meas tran t_pout when v(xrx.xid.zp) = half rise = 1 td = $&tup
if t_pin = 0 or t_nout = 0 or t_nin = 0 or t_pout = 0
  echo "idle_window: a side never crossed its edge"
  quit 1
end
if t_pin > t_nout or t_nin > t_pout
  echo "idle_window: the two sides crossed out of order"
  quit 1
end
meas tran v_pin find vin at = t_pin
meas tran v_nout find vin at = t_nout
meas tran v_nin find vin at = t_nin
meas tran v_pout find vin at = t_pout

* edges where IDLE may assert, as magnitudes, and where it is released
let window_high_mv = 1000*v_pin
let window_low_mv = -1000*v_nin
let release_high_mv = 1000*v_pout
let release_low_mv = -1000*v_nout
echo "window_high_mv = $&window_high_mv"
echo "window_low_mv = $&window_low_mv"
echo "release_high_mv = $&release_high_mv"
echo "release_low_mv = $&release_low_mv"
.endc
.end
