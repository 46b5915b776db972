* silvar_comp: comparator with internal hysteresis and a single-ended output

.subckt silvar_comp INP INN OUT VBN VDD VSS

* split tail, 20 units of the IREF diode a side: 400 uA, in fingers of the
* unit's width. The latch nodes slew about 0.9 V at each decision, and at
* 200 uA the comparator took 0.95 of the 1.35 ns at ss_hot.
xm5a SA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=6.09 as=6.38 pd=50.9 ps=53.8
xm5b SB VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=6.09 as=6.38 pd=50.9 ps=53.8

* 315 ohm between the sources, in segments as wide as the CMFB divider's.
* The current step at each trip point flows through it, so part of the
* comparator's own hysteresis follows the divider, and with it the
* preamplifier's gain, over the resistor corners. The split tail keeps the
* pair's source voltage.
xrs1 SA SB VSS sky130_fd_pr__res_high_po w=1.41 l=7
xrs2 SA SB VSS sky130_fd_pr__res_high_po w=1.41 l=7
xrs3 SA SB VSS sky130_fd_pr__res_high_po w=1.41 l=7
xrs4 SA SB VSS sky130_fd_pr__res_high_po w=1.41 l=7
xrs5 SA SB VSS sky130_fd_pr__res_high_po w=1.41 l=7
xrs6 SA SB VSS sky130_fd_pr__res_high_po w=1.41 l=7

* input pair, low Vt to keep the tails in saturation with the preamplifier's
* output common mode near 0.96 V at ss_cold; two fingers each, drawn A B B A,
* at the current density of the 200 uA pair
xm1 DN INP SA VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xm2 DP INN SB VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* diode loads, low Vt to keep the pair's drains high; these and the
* cross-coupled loads are two fingers each about their own drain strip, with
* a dummy on VDD at either end of each row. Once latched, the winning side's
* diode carries the whole tail, so it is sized with the tail: at 400 uA in
* the 200 uA loads the winning pair device was 117 mV into triode at ss_hot.
xm3 DN DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11.34 l=0.40 nf=2 ad=1.64 as=1.64 pd=11.92 ps=11.92
xm4 DP DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11.34 l=0.40 nf=2 ad=1.64 as=1.64 pd=11.92 ps=11.92

* cross-coupled loads at 1.73 times the diodes, 0.40 um long. At 0.35 um the
* off device leaked at ff and 85 C and the hysteresis there fell.
xm6 DN DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=19.62 l=0.40 nf=2 ad=2.84 as=2.84 pd=20.2 ps=20.2
xm7 DP DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=19.62 l=0.40 nf=2 ad=2.84 as=2.84 pd=20.2 ps=20.2

* output stage; the stage draws current only while OUT is low, so the supply
* current depends on the data
xm8 MIR DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm9 OUT DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS mirror with a gain of 1.17: OUT falls through the mirror but rises
* directly, and the extra pull-down evens the two edges
xm10 MIR MIR VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11 OUT MIR VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

.ends silvar_comp
