* nt_dcv__tiehi_1: tie-high, hand-written from the circuit (not extracted)
* n1 is held low by the diode-connected nfet; the pfet then drives HI to VPWR.
.subckt nt_dcv__tiehi_1 HI VPWR VGND VPB VNB
XN1 n1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 HI n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
