* silvar_bias: mirrors and cascode references from the 10 uA IREF

.subckt silvar_bias VBN VCT VBP VCASN VCASP VCMREF VDD VSS

* IREF diode, the unit NMOS source of every block (10 uA in w=2 l=1)
xmref VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS load reference: wide-swing cascode diode, so the load mirrors at its own Vds
xm7r AR VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm5r VBP VCASP AR VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbp VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCASP: the load's Vds is set by 10 uA in rcp (about 0.23 V), which keeps
* the loads in saturation at ss_hot with low resistors
xrcp VDD CP VSS sky130_fd_pr__res_high_po w=0.35 l=22
xm5c VCASP VCASP CP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xscp VCASP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCASN replica of the input device and cascode, driven from VCT
* m1r sits at the input pair's density, so fr copies the pair's tail node;
* rd then gives the pair's drain about 0.27 V above it. m3r sits at the
* cascodes' density.
xspc VCASN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
xm3r VCASN VCASN DR VSS sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.2 ps=10.2
xrd DR FR VSS sky130_fd_pr__res_high_po w=0.35 l=26
xm1r VDD VCT FR VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* twice the unit: 10 uA through the replica stack and 10 uA through m1r
xsfr FR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VCMREF at 0.625 VDD: the middle of the output window stays near this
* fraction of VDD at every corner, and a ratio of equal units holds over the
* resistor corners where an IR drop would not
xrc1 VDD RC1 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrc2 RC1 RC2 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrc3 RC2 VCMREF VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrc4 VCMREF RC4 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrc5 RC4 RC5 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrc6 RC5 RC6 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrc7 RC6 RC7 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrc8 RC7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=25
.ends silvar_bias
