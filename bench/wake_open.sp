silvar wake_open: EN rises after a long standby with the pads open

.csparam half={vdd/2}
.csparam tenth={vdd/10}

vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref dc 10u
* EN rises at 20 ns; the operating point is the long standby, in which VCT
* has run down to VSS through its string
ven en 0 pwl(0 0 20n 0 20.1n {vdd})

* no driver: the pads see only the termination and a 10 pF VCT capacitor
cct vct 0 10p

vtp testp 0 dc 0
vtn testn 0 dc 0
xrx padp padn vct out idle testp testn en iref vdd 0 silvar_rx
.include $ROOT/spice/silvar_rx.spice
vddc vddc 0 {vdd}
cwire out 0 5f
xload 0 out 0 0 vddc vddc q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save out idle vct
tran 1n 4u 0 1n

* OUT must rise soon after EN and then never fall below half supply while
* VCT charges to its own level; the minimum starts 5 ns after the rising
* crossing, which would otherwise be read as the minimum itself
let t_high = 0
meas tran t_high when v(out) = half rise = 1 td = 20n
if t_high = 0
  echo "wake_open: OUT never rose"
  quit 1
end
meas tran out_min min v(out) from = $&t_high+5n to = 4u
meas tran idle_end find v(idle) at = 4u
meas tran vct_start find v(vct) at = 20n
meas tran vct_v find v(vct) at = 4u
let out_rise_ns = 1e9*(t_high - 20n)
let out_high = out_min gt half
let out_min_v = out_min
echo "out_rise_ns = $&out_rise_ns"
echo "out_min_v = $&out_min_v"
echo "idle_end_v = $&idle_end"
echo "vct_start_v = $&vct_start"
echo "vct_v = $&vct_v"
echo "out_high = $&out_high"
.endc
.end
