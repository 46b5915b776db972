* silvar_term: 100 ohm LVDS termination with centre tap

.subckt silvar_term PAD_P PAD_N VCT VSS
* each half is four 214 ohm segments in parallel, 53.6 ohm at tt; a single
* narrow segment cannot reach 53 ohm because its contact head alone is near 60 ohm
xrp1 PAD_P VCT VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
xrp2 PAD_P VCT VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
xrp3 PAD_P VCT VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
xrp4 PAD_P VCT VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
xrn1 PAD_N VCT VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
xrn2 PAD_N VCT VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
xrn3 PAD_N VCT VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
xrn4 PAD_N VCT VSS sky130_fd_pr__res_high_po w=5.73 l=2.5
.ends silvar_term
