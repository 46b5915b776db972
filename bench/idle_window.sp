silvar idle_window: the detector's window on each side, from a DC sweep of the differential

.param vcm=1.2
.param vpeak=0.12
.csparam half={vdd/2}

vdd vdd 0 {vdd}
vramp ramp 0 dc 1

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

* The gain stages have no hysteresis, so the edges are read from operating
* points, a point every 0.48 mV from +vpeak to -vpeak. A 5 us triangle gave
* the same edges within its own lag of 0.7 to 1.0 mV.
dc vramp 1 -1 -0.004
let vin = v(padp) - v(padn)

* Each side's gain stage is high while the input is beyond that side's edge
let v_pin = 0
let v_nout = 0
meas dc v_pin find vin when v(xrx.xid.zp) = half fall = 1
meas dc v_nout find vin when v(xrx.xid.zn) = half rise = 1
if v_pin = 0 or v_nout = 0
  echo "idle_window: a side never crossed its edge"
  quit 1
end
if v_pin < v_nout
  echo "idle_window: the two sides crossed out of order"
  quit 1
end

let window_high_mv = 1000*v_pin
let window_low_mv = -1000*v_nout
echo "window_high_mv = $&window_high_mv"
echo "window_low_mv = $&window_low_mv"
.endc
.end
