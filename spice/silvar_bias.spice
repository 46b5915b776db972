* silvar_bias: mirrors and cascode references from the 10 uA IREF

.subckt silvar_bias VBN VCT VBP VCASN VCASP VCMREF VDDC EN VDD VSS

* IREF diode, the unit NMOS source of every block (10 uA in w=2 l=1)
xmref VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS load reference: wide-swing cascode diode, so the load mirrors at its own
* Vds; m5r sits at the PMOS cascodes' density. Four units, 40 uA: the test
* slices mirror this branch, and with one unit its mismatch gave 3.1 to 3.6
* mV of the 3.4 to 3.8 mV sigma of each test pin's shift (schematic, tt).
xm7r AR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xm5r VBP VCASP AR VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xsbp VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48

* VCASP: the loads' Vds is set by 40 uA in rcp (0.19 V at tt). Four units and
* a wide resistor, because the branch's mismatch moves VCASP, and with it the
* PMOS cascodes' margin at the top of the output swing, one for one
xswcp CPT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.2 nf=4 ad=5.8 as=8.7 pd=43 ps=64.6
xrcp CPT CP VSS sky130_fd_pr__res_high_po w=1.41 l=19
xm5c VCASP VCASP CP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48
xscp VCASP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48

* VCASN replica of the input device and cascode, driven from VCT. m3r sits at
* the cascodes' density. m1r runs at a tenth of the input pair's density, so fr
* sits above the pair's tail node by a Vgs difference that does not follow the
* resistor corners; rd (0.14 V at tt) adds the rest of the pair's drain room.
* With the whole drop in rd (0.27 V), it moved by a quarter of itself between
* the resistor corners.

* replica source from its own low-density diode: at the loads' density its
* Vdsat of 0.17 V at ss_hot left it in triode with VCASN near VDD - 0.14 V
xspd VBR VBR VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsbr VBR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspc VCASN VBR VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm3r VCASN VCASN DR VSS sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.2 ps=10.2
xrd DR FR VSS sky130_fd_pr__res_high_po w=0.35 l=14
xm1r D1R VCT FR VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=43 ps=64.6
xsw1r D1R ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* twice the unit: 10 uA through the replica stack and 10 uA through m1r
xsfr FR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCMREF at 8/13 of VDD (0.615): the middle of the output window stays near
* this fraction of VDD at every corner, and a ratio of equal units holds over
* the resistor corners where an IR drop would not
xswrc RCT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.2 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
xrc1 RCT RC1 VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
xrc2 RC1 RC2 VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
xrc3 RC2 RC3 VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
xrc4 RC3 RC4 VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
xrc5 RC4 VCMREF VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
xrc6 VCMREF RC6 VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
xrc7 RC6 RC7 VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
xrc8 RC7 RC8 VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
xrc9 RC8 RC9 VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
xrc10 RC9 RC10 VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
xrc11 RC10 RC11 VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
xrc12 RC11 RC12 VSS sky130_fd_pr__res_high_po w=0.35 l=15.4
xrc13 RC12 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=15.4

* power-down: every string opened at its top, IREF sunk to VSS, each bias
* line to the rail that turns its devices off
xien ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xiep ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffbn VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffbp VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffbr VBR EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffcp VCASP EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffcn VCASN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The comparator's supply, cut in power-down. Its low-Vt output stage,
* gates at VDD, leaked 3 uA at ff_hot into the mirror diode. Wide, so that
* the comparator's current drops 5.5 to 12.4 mV across it over the corners,
* the most with its inputs balanced. PMOS switches
* that stand off the whole supply are 0.2 um long: at 0.15 um the kit's PMOS
* leaks about 20 nA/um at ff_hot, at 0.2 um under 0.01.
xhdr VDDC ENB VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=0.2 nf=24 ad=34.8 as=36.25 pd=267.6 ps=278.75
.ends silvar_bias
