silvar idle_open: the driver removed by a switch, pads left open

.param vcm=1.2
.param vd=0.1
.csparam half={vdd/2}
.csparam ninety={0.9*vdd}

vdd vdd 0 {vdd}
iref vdd iref dc 10u

* -vd, then at 100 ns the switches open and the pads float on the termination
vlev lev 0 dc -1
xsrc lev drvp drvn lvds_source vcm={vcm} vd={vd}
.include $ROOT/bench/lvds_source.inc
vsw ctl 0 pwl(0 1 100n 1 100.1n 0)
sp drvp padp ctl 0 bench_switch
sn drvn padn ctl 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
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
save out idle vct
tran 1n 4u 0 1n

meas tran out_before find v(out) at = 99n
let t_assert = 0
meas tran t_assert when v(idle) = half rise = 1 td = 100n
if t_assert = 0
  echo "idle_open: IDLE never asserted with the pads open"
  quit 1
end
meas tran out_end min v(out) from = $&t_assert+20n to = 4u
meas tran idle_end min v(idle) from = $&t_assert+20n to = 4u
meas tran vct_v find v(vct) at = 4u
let open_ok = (out_before lt half)*(out_end gt ninety)*(idle_end gt ninety)
let assert_ns = 1e9*(t_assert - 100n)
echo "assert_ns = $&assert_ns"
echo "vct_v = $&vct_v"
echo "open_ok = $&open_ok"
.endc
.end
