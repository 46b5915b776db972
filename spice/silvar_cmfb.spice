* silvar_cmfb: divider sense and error amplifier for the preamplifier loads

.subckt silvar_cmfb OUTP OUTN VCMREF VCMFB VBN VBP EN VDD VSS

* divider, 1.56 kohm a side: it also sets the preamplifier's gain (gm1 times
* 1.56 kohm). At 1.66 kohm the swing at 100 mV in left the stack's signal
* margin under four of its sigmas at ss_hot.
xrdp OUTP SENSE VSS sky130_fd_pr__res_high_po w=1.41 l=5.55
xrdn OUTN SENSE VSS sky130_fd_pr__res_high_po w=1.41 l=5.55

* error pair, 40 uA tail; wide low-Vt devices keep the tail in saturation with
* VCMREF near 1 V at ss_cold. xma drains into a copy of xmb's load, so both
* devices see the same Vds and the pair has no systematic offset.
xmt CT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xma MY SENSE CT VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xmb VCMFB VCMREF CT VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* Load: a low-Vt diode at the common-mode parts' density, mirrored six times
* into each, beside a 15 uA source from VBP that carries most of the pair's
* current. The diode then takes only about 7 uA at tt, so the pair's gain into it is
* about twice that of a plain diode (the loop's DC gain rose from about 107 to
* 226 at ss_cold), and current mismatch in the loads moves the output common
* mode about half as far. Low Vt holds VCMFB near 0.8 V at ss_cold,
* where a regular-Vt diode put it at 0.39 V and xmb 25 mV into triode.
xmx VCMFB VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsx VCMFB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58

* the same load on xma's drain
xmy MY MY VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsy MY VBP VDD VDD sky130_fd_pr__pfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58

* lag network: above about 20 MHz the 1.5 kohm shunts the diode and cuts the
* loop gain, so the crossover stays below the VCMFB pole while the full DC
* gain holds the output common mode near VCMREF. With 1.2 kohm the crossover
* fell into the lag's phase dip (44.5 degrees at ff_hot).
xrlag VCMFB LAG VSS sky130_fd_pr__res_high_po w=1.41 l=5.5
xclag1 LAG VDD sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xclag2 LAG VDD sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* power-down: the load gates to VDD
xoff VCMFB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends silvar_cmfb
