* silvar_comp: comparator with internal hysteresis and a single-ended output

.subckt silvar_comp INP INN OUT VBN VDD VSS

* tail, 20 units of the IREF diode: 200 uA, in fingers of the unit's width
xm5 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=6.09 as=6.38 pd=50.9 ps=53.8

* input pair, 5 um2 for offset; low Vt keeps the tail in saturation with the
* preamplifier's output common mode near 0.96 V at ss_cold
xm1 DN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2 DP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* diode loads, low Vt to keep the pair's drains high and small for speed
xm3 DN DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm4 DP DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cross-coupled loads at 2.1 times the diodes; the ratio sets the hysteresis,
* which spans 18 to 40 mV at the pads over the corners and resistor crossings
xm6 DN DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10.5 l=0.35 ad=3.05 as=3.05 pd=21.58 ps=21.58
xm7 DP DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10.5 l=0.35 ad=3.05 as=3.05 pd=21.58 ps=21.58

* output stage, same size as the diodes
* The stage draws current only while OUT is low, so the supply current
* depends on the data.
xm8 MIR DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm9 OUT DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
* NMOS mirror, short for a small MIR node
xm10 MIR MIR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm11 OUT MIR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* estimated wire
cwm MIR VSS 10f
cwo OUT VSS 10f
.ends silvar_comp
