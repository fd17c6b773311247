* nt_dcv__tielo_1: tie-low, hand-written from the circuit (not extracted)
* n1 is held high by the diode-connected pfet; the nfet then drives LO to VGND.
.subckt nt_dcv__tielo_1 LO VPWR VGND VPB VNB
XN1 LO n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 n1 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
