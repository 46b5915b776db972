silvar idle: fail-safe on a driven line, held levels, idle and release

.param vcm=1.2
.param vd=0.1
.csparam half={vdd/2}
.csparam tenth={vdd/10}
.csparam ninety={0.9*vdd}

vdd vdd 0 {vdd}
iref vdd iref dc 10u

* +vd for 5 us, -vd for 5 us, zero (the driver idling) for 1 us, then -vd
vlev lev 0 pwl(0 1 5u 1 5.0001u -1 10u -1 10.0001u 0 11u 0 11.0001u -1)
xsrc lev padp padn lvds_source vcm={vcm} vd={vd}
.include $ROOT/bench/lvds_source.inc
cct vct 0 10p

vtp testp 0 dc 0
vtn testn 0 dc 0
xrx padp padn vct out idle testp testn vdd iref vdd 0 silvar_rx
.include $ROOT/spice/silvar_rx.spice
vddc vddc 0 {vdd}
cwire out 0 5f
xload 0 out 0 0 vddc vddc q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save out idle padp padn
tran 1n 11.1u 0 1n
let vin = v(padp) - v(padn)

* held levels: OUT follows them and IDLE stays low
meas tran out_low_high min v(out) from = 0.1u to = 5u
meas tran out_high_low max v(out) from = 5.1u to = 10u
meas tran idle_held max v(idle) from = 0.1u to = 10u
let static_ok = (out_low_high gt ninety)*(out_high_low lt tenth)*(idle_held lt tenth)

* idling driver: IDLE asserts after the assert time and holds OUT high
let t_assert = 0
meas tran t_assert when v(idle) = half rise = 1 td = 10u
if t_assert = 0
  echo "idle: IDLE never asserted on the idling line"
  quit 1
end
meas tran out_idle min v(out) from = $&t_assert+20n to = 11u
meas tran idle_idle min v(idle) from = $&t_assert+20n to = 11u
let idle_ok = (out_idle gt ninety)*(idle_idle gt ninety)
let assert_ns = 1e9*(t_assert - 10u)

* first excursion: released from the pads' pass through -50 mV
let t_edge = 0
let t_release = 0
let t_out = 0
meas tran t_edge when vin = -0.05 fall = 1 td = 11u
meas tran t_release when v(idle) = half fall = 1 td = 11u
meas tran t_out when v(out) = half fall = 1 td = 11u
if t_edge = 0 or t_release = 0 or t_out = 0
  echo "idle: no release after the line came back"
  quit 1
end
let release_ns = 1e9*(t_release - t_edge)
let out_release_ns = 1e9*(t_out - t_edge)

echo "assert_ns = $&assert_ns"
echo "release_ns = $&release_ns"
echo "out_release_ns = $&out_release_ns"
echo "static_ok = $&static_ok"
echo "idle_ok = $&idle_ok"
.endc
.end
