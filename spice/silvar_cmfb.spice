* silvar_cmfb: divider sense and error amplifier for the preamplifier loads

.subckt silvar_cmfb OUTP OUTN VCMREF VCMFB VBN VDD VSS

* divider, 1.66 kohm a side: it also sets the preamplifier's gain (gm1 times 1.66 kohm)
xrdp OUTP SENSE VSS sky130_fd_pr__res_high_po w=1.41 l=6
xrdn OUTN SENSE VSS sky130_fd_pr__res_high_po w=1.41 l=6

* error pair, 40 uA tail; wide low-Vt devices keep the tail in saturation with
* VCMREF near 1 V at ss_cold
xmt CT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xma VDD SENSE CT VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xmb VCMFB VCMREF CT VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* diode at the loads' density (20 uA in w=12), mirrored 1.5 times into each common-mode part
xmx VCMFB VCMFB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* lag network: above about 25 MHz the 1.2 kohm shunts the diode and cuts the
* loop gain about four times, so the crossover stays below the VCMFB pole
* while the full DC gain holds the output common mode near VCMREF
xrlag VCMFB LAG VSS sky130_fd_pr__res_high_po w=1.41 l=3.1
xclag1 LAG VDD sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xclag2 LAG VDD sky130_fd_pr__cap_mim_m3_1 w=36 l=36
.ends silvar_cmfb
