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
xrx padp padn vct out idle testp testn vdd iref vdd 0 silvar_rx
.include $ROOT/spice/silvar_rx.spice

* Extraction renumbers the devices, so their operating points cannot be probed.
* Each checked device has a copy here, of the same model and size, held at the
* original's terminal voltages by buffers; only the copies are read as devices.
* Sizes are written out on each copy because a length passed down as a
* subcircuit parameter can land in the next model bin at a bin edge (l=0.5).
* Under mismatch sampling a copy draws its own offset, not the original's.
.subckt terminals d g s b dc gc sc bc
ed dc 0 d 0 1
eg gc 0 g 0 1
es sc 0 s 0 1
eb bc 0 b 0 1
.ends terminals

* preamplifier stack
xt_pa_m9 xrx.xpa.tail iref 0 0 pa_m9_d pa_m9_g pa_m9_s pa_m9_b terminals
xpa_m9 pa_m9_d pa_m9_g pa_m9_s pa_m9_b sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=6.09 as=6.38 pd=50.9 ps=53.8
xt_pa_m1 xrx.xpa.dn padp xrx.xpa.tail 0 pa_m1_d pa_m1_g pa_m1_s pa_m1_b terminals
xpa_m1 pa_m1_d pa_m1_g pa_m1_s pa_m1_b sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=43 ps=64.6
xt_pa_m2 xrx.xpa.dp padn xrx.xpa.tail 0 pa_m2_d pa_m2_g pa_m2_s pa_m2_b terminals
xpa_m2 pa_m2_d pa_m2_g pa_m2_s pa_m2_b sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=43 ps=64.6
xt_pa_m3 xrx.outn xrx.vcasn xrx.xpa.dn 0 pa_m3_d pa_m3_g pa_m3_s pa_m3_b terminals
xpa_m3 pa_m3_d pa_m3_g pa_m3_s pa_m3_b sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.7 ps=58.3
xt_pa_m4 xrx.outp xrx.vcasn xrx.xpa.dp 0 pa_m4_d pa_m4_g pa_m4_s pa_m4_b terminals
xpa_m4 pa_m4_d pa_m4_g pa_m4_s pa_m4_b sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.7 ps=58.3
xt_pa_m5 xrx.outn xrx.vcasp xrx.xpa.an vdd pa_m5_d pa_m5_g pa_m5_s pa_m5_b terminals
xpa_m5 pa_m5_d pa_m5_g pa_m5_s pa_m5_b sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xt_pa_m6 xrx.outp xrx.vcasp xrx.xpa.ap vdd pa_m6_d pa_m6_g pa_m6_s pa_m6_b terminals
xpa_m6 pa_m6_d pa_m6_g pa_m6_s pa_m6_b sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xt_pa_m7a xrx.xpa.an xrx.vbp vdd vdd pa_m7a_d pa_m7a_g pa_m7a_s pa_m7a_b terminals
xpa_m7a pa_m7a_d pa_m7a_g pa_m7a_s pa_m7a_b sky130_fd_pr__pfet_01v8 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
xt_pa_m8a xrx.xpa.ap xrx.vbp vdd vdd pa_m8a_d pa_m8a_g pa_m8a_s pa_m8a_b terminals
xpa_m8a pa_m8a_d pa_m8a_g pa_m8a_s pa_m8a_b sky130_fd_pr__pfet_01v8 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
xt_pa_m7b xrx.xpa.an xrx.vcmfb vdd vdd pa_m7b_d pa_m7b_g pa_m7b_s pa_m7b_b terminals
xpa_m7b pa_m7b_d pa_m7b_g pa_m7b_s pa_m7b_b sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 nf=2 ad=2.61 as=5.22 pd=19.16 ps=38.32
xt_pa_m8b xrx.xpa.ap xrx.vcmfb vdd vdd pa_m8b_d pa_m8b_g pa_m8b_s pa_m8b_b terminals
xpa_m8b pa_m8b_d pa_m8b_g pa_m8b_s pa_m8b_b sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 nf=2 ad=2.61 as=5.22 pd=19.16 ps=38.32
xt_pa_m7s xrx.xpa.sn xrx.vbp vdd vdd pa_m7s_d pa_m7s_g pa_m7s_s pa_m7s_b terminals
xpa_m7s pa_m7s_d pa_m7s_g pa_m7s_s pa_m7s_b sky130_fd_pr__pfet_01v8 w=29 l=0.5 nf=2 ad=4.2 as=8.4 pd=30.2 ps=60.6
xt_pa_m8s xrx.xpa.sp xrx.vbp vdd vdd pa_m8s_d pa_m8s_g pa_m8s_s pa_m8s_b terminals
xpa_m8s pa_m8s_d pa_m8s_g pa_m8s_s pa_m8s_b sky130_fd_pr__pfet_01v8 w=29 l=0.5 nf=2 ad=4.2 as=8.4 pd=30.2 ps=60.6

* bias and CMFB devices whose saturation the design relies on; the diodes are
* left out
xt_bi_sbp xrx.vbp iref 0 0 bi_sbp_d bi_sbp_g bi_sbp_s bi_sbp_b terminals
xbi_sbp bi_sbp_d bi_sbp_g bi_sbp_s bi_sbp_b sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
xt_bi_m7r xrx.xbias.ar xrx.vbp vdd vdd bi_m7r_d bi_m7r_g bi_m7r_s bi_m7r_b terminals
xbi_m7r bi_m7r_d bi_m7r_g bi_m7r_s bi_m7r_b sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xt_bi_m5r xrx.vbp xrx.vcasp xrx.xbias.ar vdd bi_m5r_d bi_m5r_g bi_m5r_s bi_m5r_b terminals
xbi_m5r bi_m5r_d bi_m5r_g bi_m5r_s bi_m5r_b sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xt_bi_scp xrx.vcasp iref 0 0 bi_scp_d bi_scp_g bi_scp_s bi_scp_b terminals
xbi_scp bi_scp_d bi_scp_g bi_scp_s bi_scp_b sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
xt_bi_sbr xrx.xbias.vbr iref 0 0 bi_sbr_d bi_sbr_g bi_sbr_s bi_sbr_b terminals
xbi_sbr bi_sbr_d bi_sbr_g bi_sbr_s bi_sbr_b sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt_bi_spc xrx.vcasn xrx.xbias.vbr vdd vdd bi_spc_d bi_spc_g bi_spc_s bi_spc_b terminals
xbi_spc bi_spc_d bi_spc_g bi_spc_s bi_spc_b sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xt_bi_m1r xrx.xbias.d1r vct xrx.xbias.fr 0 bi_m1r_d bi_m1r_g bi_m1r_s bi_m1r_b terminals
xbi_m1r bi_m1r_d bi_m1r_g bi_m1r_s bi_m1r_b sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=43 ps=64.6
xt_bi_sfr xrx.xbias.fr iref 0 0 bi_sfr_d bi_sfr_g bi_sfr_s bi_sfr_b terminals
xbi_sfr bi_sfr_d bi_sfr_g bi_sfr_s bi_sfr_b sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt_cm_mt xrx.xcm.ct iref 0 0 cm_mt_d cm_mt_g cm_mt_s cm_mt_b terminals
xcm_mt cm_mt_d cm_mt_g cm_mt_s cm_mt_b sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt_cm_ma xrx.xcm.my xrx.xcm.sense xrx.xcm.ct 0 cm_ma_d cm_ma_g cm_ma_s cm_ma_b terminals
xcm_ma cm_ma_d cm_ma_g cm_ma_s cm_ma_b sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xt_cm_mb xrx.vcmfb xrx.vcmref xrx.xcm.ct 0 cm_mb_d cm_mb_g cm_mb_s cm_mb_b terminals
xcm_mb cm_mb_d cm_mb_g cm_mb_s cm_mb_b sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xt_cm_sx xrx.vcmfb xrx.vbp vdd vdd cm_sx_d cm_sx_g cm_sx_s cm_sx_b terminals
xcm_sx cm_sx_d cm_sx_g cm_sx_s cm_sx_b sky130_fd_pr__pfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58
xt_cm_sy xrx.xcm.my xrx.vbp vdd vdd cm_sy_d cm_sy_g cm_sy_s cm_sy_b terminals
xcm_sy cm_sy_d cm_sy_g cm_sy_s cm_sy_b sky130_fd_pr__pfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58

* comparator pair and split tail
xt_cmp_m5a xrx.xcmp.sa iref 0 0 cmp_m5a_d cmp_m5a_g cmp_m5a_s cmp_m5a_b terminals
xcmp_m5a cmp_m5a_d cmp_m5a_g cmp_m5a_s cmp_m5a_b sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=6.09 as=6.38 pd=50.9 ps=53.8
xt_cmp_m5b xrx.xcmp.sb iref 0 0 cmp_m5b_d cmp_m5b_g cmp_m5b_s cmp_m5b_b terminals
xcmp_m5b cmp_m5b_d cmp_m5b_g cmp_m5b_s cmp_m5b_b sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=6.09 as=6.38 pd=50.9 ps=53.8
xt_cmp_m1 xrx.xcmp.dn xrx.outp xrx.xcmp.sa 0 cmp_m1_d cmp_m1_g cmp_m1_s cmp_m1_b terminals
xcmp_m1 cmp_m1_d cmp_m1_g cmp_m1_s cmp_m1_b sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xt_cmp_m2 xrx.xcmp.dp xrx.outn xrx.xcmp.sb 0 cmp_m2_d cmp_m2_g cmp_m2_s cmp_m2_b terminals
xcmp_m2 cmp_m2_d cmp_m2_g cmp_m2_s cmp_m2_b sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

.control
set num_threads=1

* copies by group, each with its kit model; the stack group holds the bias
* and CMFB devices too, so the zero-input margin covers them
set stack = ( pa_m9:nfet_01v8 pa_m1:nfet_01v8 pa_m2:nfet_01v8 pa_m3:nfet_01v8_lvt pa_m4:nfet_01v8_lvt pa_m5:pfet_01v8_lvt pa_m6:pfet_01v8_lvt pa_m7a:pfet_01v8 pa_m8a:pfet_01v8 pa_m7b:pfet_01v8_lvt pa_m8b:pfet_01v8_lvt pa_m7s:pfet_01v8 pa_m8s:pfet_01v8 bi_sbp:nfet_01v8 bi_m7r:pfet_01v8 bi_m5r:pfet_01v8_lvt bi_scp:nfet_01v8 bi_sbr:nfet_01v8 bi_spc:pfet_01v8 bi_m1r:nfet_01v8 bi_sfr:nfet_01v8 cm_mt:nfet_01v8 cm_ma:nfet_01v8_lvt cm_mb:nfet_01v8_lvt cm_sx:pfet_01v8 cm_sy:pfet_01v8 )
set comparator = ( cmp_m5a:nfet_01v8 cmp_m5b:nfet_01v8 cmp_m1:nfet_01v8_lvt cmp_m2:nfet_01v8_lvt )

let zero_worst = 10
let signal_worst = 10
let comp_worst = 10
let ocm = 0
set zero_device = none
set signal_device = none
set comp_device = none

foreach level 0 1 -1
  alter vsig dc = $level
  op

  if $level = 0
    let ocm = (v(xrx.outp) + v(xrx.outn))/2
    let gm1_ms = 1000*@m.xpa_m1.msky130_fd_pr__nfet_01v8[gm]
    let slice_ua = 1e6*abs(@m.xpa_m7s.msky130_fd_pr__pfet_01v8[id])
    echo "gm1_ms = $&gm1_ms"
    echo "slice_ua = $&slice_ua"
  end
  if $level = 1
    let applied = 1000*(v(padp) - v(padn))
    echo "vdiff_mv = $&applied"
  end

  * margin of every copy, stack first
  * Vds is read on the copy, inside the kit's drain and source resistance,
  * where Vdsat applies; the terminal nets read up to 1 mV more.
  let count = 0
  foreach entry $stack $comparator
    let count = count + 1
    strstr split $entry ":"
    strslice device $entry 0 $split
    let start = $split + 1
    strslice model $entry $&start 40
    let vds = @m.x{$device}.msky130_fd_pr__{$model}[vds]
    let vdsat = @m.x{$device}.msky130_fd_pr__{$model}[vdsat]
    let m = abs(vds) - abs(vdsat)
    if count > $#stack
      if m < comp_worst
        let comp_worst = m
        set comp_device = $device
      end
    else
      if $level = 0
        if m < zero_worst
          let zero_worst = m
          set zero_device = $device
        end
      else
        if m < signal_worst
          let signal_worst = m
          set signal_device = $device
        end
      end
    end
  end
end

let margin_mv = 1000*zero_worst
let signal_margin_mv = 1000*signal_worst
let comp_margin_mv = 1000*comp_worst
echo "margin_mv = $&margin_mv"
echo "ocm_v = $&ocm"
echo "signal_margin_mv = $&signal_margin_mv"
echo "comp_margin_mv = $&comp_margin_mv"
echo "worst devices: $zero_device at zero input, $signal_device with signal, $comp_device in the comparator"
.endc
.end
