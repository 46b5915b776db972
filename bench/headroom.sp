silvar headroom: stack margins at the operating point

.param vcm=1.2
.param vd=0.1

* pad drive, stepped by vsig to zero and plus and minus vd
vsig step 0 dc 0
xsrc step padp padn lvds_source vcm={vcm} vd={vd}
.include $ROOT/bench/lvds_source.inc
cct vct 0 10p

vdd vdd 0 {vdd}
iref vdd iref dc 10u
vtp testp 0 dc 0
vtn testn 0 dc 0
xrx padp padn vct out testp testn iref vdd 0 silvar_rx
.include $ROOT/spice/silvar_rx.spice

.control
set num_threads=1

* margins of the preamplifier stack, of the comparator pair and tail
let zero_worst = 10
let signal_worst = 10
let comp_worst = 10
let ocm = 0
let applied = 0

foreach level 0 1 -1
  alter vsig dc = $level
  op
  if $level = 0
    let ocm = (v(xrx.outp) + v(xrx.outn))/2
    let gm1_ms = 1000*@m.xrx.xpa.xm1.msky130_fd_pr__nfet_01v8[gm]
    let slice_ua = 1e6*abs(@m.xrx.xpa.xm7s.msky130_fd_pr__pfet_01v8[id])
    echo "gm1_ms = $&gm1_ms"
    echo "slice_ua = $&slice_ua"
  end
  if $level = 1
    let applied = 1000*(v(padp) - v(padn))
    echo "vdiff_mv = $&applied"
  end
  let least = 10
  let m = abs(@m.xrx.xpa.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrx.xpa.xm1.msky130_fd_pr__nfet_01v8[vdsat])
  if m < least
    let least = m
  end
  let m = abs(@m.xrx.xpa.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrx.xpa.xm2.msky130_fd_pr__nfet_01v8[vdsat])
  if m < least
    let least = m
  end
  let m = abs(@m.xrx.xpa.xm9.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrx.xpa.xm9.msky130_fd_pr__nfet_01v8[vdsat])
  if m < least
    let least = m
  end
  let m = abs(@m.xrx.xpa.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xpa.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if m < least
    let least = m
  end
  let m = abs(@m.xrx.xpa.xm4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xpa.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if m < least
    let least = m
  end
  let m = abs(@m.xrx.xpa.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrx.xpa.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if m < least
    let least = m
  end
  let m = abs(@m.xrx.xpa.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrx.xpa.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if m < least
    let least = m
  end
  let m = abs(@m.xrx.xpa.xm7a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrx.xpa.xm7a.msky130_fd_pr__pfet_01v8[vdsat])
  if m < least
    let least = m
  end
  let m = abs(@m.xrx.xpa.xm8a.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrx.xpa.xm8a.msky130_fd_pr__pfet_01v8[vdsat])
  if m < least
    let least = m
  end
  let m = abs(@m.xrx.xpa.xm7b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrx.xpa.xm7b.msky130_fd_pr__pfet_01v8[vdsat])
  if m < least
    let least = m
  end
  let m = abs(@m.xrx.xpa.xm8b.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrx.xpa.xm8b.msky130_fd_pr__pfet_01v8[vdsat])
  if m < least
    let least = m
  end
  let m = abs(@m.xrx.xpa.xm7s.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrx.xpa.xm7s.msky130_fd_pr__pfet_01v8[vdsat])
  if m < least
    let least = m
  end
  let m = abs(@m.xrx.xpa.xm8s.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrx.xpa.xm8s.msky130_fd_pr__pfet_01v8[vdsat])
  if m < least
    let least = m
  end
  if $level = 0
    let zero_worst = least
  else
    if least < signal_worst
      let signal_worst = least
    end
  end
  let m = abs(@m.xrx.xcmp.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xcmp.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if m < comp_worst
    let comp_worst = m
  end
  let m = abs(@m.xrx.xcmp.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xrx.xcmp.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if m < comp_worst
    let comp_worst = m
  end
  let m = abs(@m.xrx.xcmp.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrx.xcmp.xm5.msky130_fd_pr__nfet_01v8[vdsat])
  if m < comp_worst
    let comp_worst = m
  end
end

let margin_mv = 1000*zero_worst
let signal_margin_mv = 1000*signal_worst
let comp_margin_mv = 1000*comp_worst
echo "margin_mv = $&margin_mv"
echo "ocm_v = $&ocm"
echo "signal_margin_mv = $&signal_margin_mv"
echo "comp_margin_mv = $&comp_margin_mv"
.endc
.end
