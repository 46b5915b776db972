* silvar_rx: LVDS receiver, termination to output buffer

.subckt silvar_rx PAD_P PAD_N VCT OUT IDLE TESTP TESTN EN IREF VDD VSS

* IREF is the gate line of every NMOS current source (VBN)
xterm PAD_P PAD_N VCT VSS silvar_term
xbias IREF VCT VBP VCASN VCASP VCMREF VDDC EN VDD VSS silvar_bias
xpa PAD_P PAD_N OUTP OUTN VCMFB IREF VBP VCASN VCASP TESTP TESTN VDD VSS silvar_preamp
xcm OUTP OUTN VCMREF VCMFB IREF VBP EN VDD VSS silvar_cmfb
xcmp OUTP OUTN DEC IREF VDDC VSS silvar_comp
xid PAD_P PAD_N VCT TESTP TESTN EN IDLE IREF VDD VSS silvar_idle
xbuf DEC IDLE EN OUT VDD VSS silvar_buf

* estimated wire from the pads to the pair and the detector, and along the
* bias lines
cwpp PAD_P VSS 20f
cwpn PAD_N VSS 20f
cwbn IREF VSS 30f
cwbp VBP VSS 20f
cwcn VCASN VSS 20f
cwcp VCASP VSS 20f
cwcm VCMFB VSS 15f

* estimated wire between the drawn cells: preamplifier to comparator and
* divider, comparator to buffer
cwp OUTP VSS 10f
cwn OUTN VSS 10f
cwo DEC VSS 10f
.ends silvar_rx
