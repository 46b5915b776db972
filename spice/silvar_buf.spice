* silvar_buf: two tapered inverters from the comparator to the flip-flop

.subckt silvar_buf IN OUT VDD VSS

* first inverter, small beside the comparator's output stage that drives it
xn1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xp1 MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* second inverter, to drive the flip-flop and its wire
xn2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire
cwm MID VSS 5f
.ends silvar_buf
