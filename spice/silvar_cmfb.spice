* silvar_cmfb: divider sense and error amplifier for the preamplifier loads

.subckt silvar_cmfb OUTP OUTN VCMREF VCMFB VBN VDD VSS

* divider, 2.2 kohm a side: it also sets the preamplifier's gain (gm1 times 2.2 kohm)
xrdp OUTP SENSE VSS sky130_fd_pr__res_high_po w=1.41 l=8.3
xrdn OUTN SENSE VSS sky130_fd_pr__res_high_po w=1.41 l=8.3

* error pair, 40 uA tail; degenerated to keep the loop's crossover below the VCMFB pole
xmt CT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsa CT SA VSS sky130_fd_pr__res_high_po w=0.35 l=3.5
xrsb CT SB VSS sky130_fd_pr__res_high_po w=0.35 l=3.5
xma VDD SENSE SA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmb VCMFB VCMREF SB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode at the loads' density (20 uA in w=12), mirrored 0.75 into each common-mode part
xmx VCMFB VCMFB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
.ends silvar_cmfb
