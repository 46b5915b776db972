* silvar_buf: OUT = EN and (IN or IDLE), two stages from the comparator to the flip-flop

.subckt silvar_buf IN IDLE EN OUT VDD VSS

* First stage, MID = IN nor IDLE. IN keeps the inverter's sizes; IDLE's
* PMOS sits at the rail, four times as wide as IN's so that it takes little
* of the pull-up, and its NMOS is small because IDLE changes slowly.
xpi H1 IDLE VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp1 MID IN H1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn1 MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58
xni MID IDLE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* second stage, OUT = MID nor ENB, with ENB's PMOS at the rail in the same way
xpe H2 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xp2 OUT MID H2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xne OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* enable complement, and IN held low in power-down, where the comparator
* leaves it floating and the first stage would otherwise draw current
xien ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xiep ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xinpd IN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire
cwm MID VSS 5f
.ends silvar_buf
