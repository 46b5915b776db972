* silvar_idle: fail-safe window on the pads, VCT string and assert filter

.subckt silvar_idle PAD_P PAD_N VCT TESTP TESTN EN IDLE VBN VDD VSS

* VCT string: 2/3 VDD from three equal 100 kohm units, 67 kohm Thevenin,
* opened at its top in power-down
xswct ST ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt1 ST RT1 VSS sky130_fd_pr__res_high_po w=0.35 l=35
xrt2 RT1 RT2 VSS sky130_fd_pr__res_high_po w=0.35 l=35
xrt3 RT2 VCT VSS sky130_fd_pr__res_high_po w=0.35 l=35
xrt4 VCT RT4 VSS sky130_fd_pr__res_high_po w=0.35 l=35
xrt5 RT4 RT5 VSS sky130_fd_pr__res_high_po w=0.35 l=35
xrt6 RT5 RT6 VSS sky130_fd_pr__res_high_po w=0.35 l=35
xrt7 RT6 RT7 VSS sky130_fd_pr__res_high_po w=0.35 l=35
xrt8 RT7 RT8 VSS sky130_fd_pr__res_high_po w=0.35 l=35
xrt9 RT8 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=35

* Each side is a pair whose tail sits under the device that must lose, with
* rs between the two sources. At the side's edge the two drain currents are
* equal, so rs carries half the tail and the edge is half the tail times rs,
* whatever the pair's gm. The tail is three copies of the IREF diode, so
* the window follows the resistor alone: about 52 mV at tt, 41 to 62 mV over
* the corners. rs is centred so that the 30-sample extremes, at ff_cold and
* ss_hot, stand about as far from 25 mV as from 75 mV.

* P side: ZP rises once PAD_P - PAD_N exceeds the window. rx between the
* drains turns the load's current difference into XP - PD: 0.13 to 0.22 V
* with the line idle, -0.16 to -0.22 V at 100 mV in and 0.37 to 0.56 V at
* -100 mV (operating points over the corners), so XP swings little and
* crosses PD within a bit; a plain mirror load swung XP close to the rail
* and missed every bit of a 400 Mb/s clock. No current flows in rx at
* balance, so it does not move the edge. The pair is 8 um wide for the
* window's sigma.
xpt PSB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=0.87 as=1.16 pd=7.74 ps=10.32
xprs PSA PSB VSS sky130_fd_pr__res_high_po w=1.41 l=10.75
xpa XP PAD_P PSA VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb PD PAD_N PSB VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpla XP PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xplb PD PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xprx XP PD VSS sky130_fd_pr__res_high_po w=0.35 l=50
* Gain stage at the loads' length. At its trip its sink's 6 uA gives it
* about the loads' current per square, so it trips near where XP crosses PD.
* At 0.5 um its lower threshold shrank the window to a few mV.
xpg ZP XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps ZP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* N side, the mirror image
xnt NSB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=0.87 as=1.16 pd=7.74 ps=10.32
xnrs NSA NSB VSS sky130_fd_pr__res_high_po w=1.41 l=10.75
xna XN PAD_N NSA VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb ND PAD_P NSB VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnla XN ND VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnlb ND ND VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnrx XN ND VSS sky130_fd_pr__res_high_po w=0.35 l=50
xng ZN XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns ZN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INSIDE is high while both sides are within the window. The NOR is skewed
* to a low threshold, so that a side's gain stage pulls it down before its
* own output has finished rising, which at ss_hot takes most of a bit of a
* 400 Mb/s clock.
xop1 INSIDE ZP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop2 INSIDE ZN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop3 INSIDE ZP ON VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xop4 ON ZN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Assert filter. Outside the window T is held at VDD; inside it ramps down
* on a 0.7 uA sink, and IDLE asserts as T passes the inverter's threshold,
* about 200 ns later at tt. A cap to VSS starts T at zero, so IDLE is set at
* power-up, and in power-down T is held there, so it is set on wake too.
xtu T INSIDE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xts T VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xct T VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xtpd T ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* IDLE = not T, held low in power-down and while either test pin is high
xt1n TB T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt1p TB T VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2n TA TB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xt2p TA TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xi1n IDLE TA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n IDLE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n IDLE TESTP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4n IDLE TESTN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p I1 TA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2p I2 ENB I1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi3p I3 TESTP I2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi4p IDLE TESTN I3 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down: loads and gain stages off, both sides read inside
xien ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiep ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoffpd PD EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffxp XP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffzp ZP ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffnd ND EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffxn XN EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffzn ZN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends silvar_idle
