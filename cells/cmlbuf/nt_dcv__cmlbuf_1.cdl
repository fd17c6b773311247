* nt_dcv__cmlbuf_1: CML buffer, hand-written from the circuit (not extracted)
* Y = A, Y_N = A_N at reduced swing: a differential pair steers the tail current (two
* nfet_01v8 fingers, gate on the bias track) into one of two pfet_01v8_hvt loads whose gates
* sit at VGND. The output that carries the current is the low one.
.subckt nt_dcv__cmlbuf_1 A A_N Y Y_N BIAS VPWR VGND VPB VNB
XN1 Y_N A T VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y A_N T VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1 T BIAS VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT2 T BIAS VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y_N VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
