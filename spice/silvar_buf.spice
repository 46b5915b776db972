* silvar_buf: two tapered inverters from the comparator to the flip-flop

.subckt silvar_buf IN OUT VDD VSS

* first inverter, small to load the comparator lightly
xn1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xp1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* second inverter, to drive the flip-flop and its wire
xn2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire
cwm MID VSS 5f
.ends silvar_buf
