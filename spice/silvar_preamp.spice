* silvar_preamp: telescopic cascode preamplifier with steered test slices

.subckt silvar_preamp INP INN OUTP OUTN VCMFB VBN VBP VCASN VCASP TESTP TESTN VDD VSS

* tail, 20 units of the IREF diode: 200 uA; fingers as wide as the unit, since
* the kit's narrow-width effect makes wider fingers carry more
xm9 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=6.09 as=6.38 pd=50.9 ps=53.8

* input pair, regular Vt; WL of 20 um2 and L of 0.5 um for offset, gm about 1.6 mS
xm1 DN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=43 ps=64.6
xm2 DP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=43 ps=64.6

* NMOS cascodes, low Vt to keep the pair's drain low. They are wide so that
* Vgs grows little with the extra current at 100 mV in, which the input device
* below needs as drain voltage at 1.35 V common mode and 1.62 V.
xm3 OUTN VCASN DN VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.7 ps=58.3
xm4 OUTP VCASN DP VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.7 ps=58.3

* PMOS cascodes, low Vt so that VCASP sits well above ground; wide for a low
* Vdsat, since they set the top of the output window
xm5 OUTN VCASP AN VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xm6 OUTP VCASP AP VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* loads at 1.67 uA/um, the density of the bias reference: fixed part 20 uA
xm7a AN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
xm8a AP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58
* common-mode part 30 uA, six times the CMFB diode, reaching twice that; a
* larger part would put the CMFB loop's second pole (the gate load of VCMFB)
* near its crossover. Low Vt, like the diode, to keep VCMFB high.
xm7b AN VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 nf=2 ad=2.61 as=5.22 pd=19.16 ps=38.32
xm8b AP VCMFB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 nf=2 ad=2.61 as=5.22 pd=19.16 ps=38.32
* test slices at the loads' density, about gm1 times 30 mV, so a steered slice is
* about 60 mV at the input
xm7s SN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=29 l=0.5 nf=2 ad=4.2 as=8.4 pd=30.2 ps=60.6
xm8s SP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=29 l=0.5 nf=2 ad=4.2 as=8.4 pd=30.2 ps=60.6

* slice steering: TESTP moves OUTN's slice to OUTP, TESTN moves OUTP's slice to OUTN
xsnn SN TESTP AN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnp SN TESTPB AP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspp SP TESTN AP VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspn SP TESTNB AN VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* test pin inverters
xitpn TESTPB TESTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xitpp TESTPB TESTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xitnn TESTNB TESTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xitnp TESTNB TESTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends silvar_preamp
