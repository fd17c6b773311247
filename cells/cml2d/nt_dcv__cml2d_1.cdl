* nt_dcv__cml2d_1: CML input pair to full-swing dual rail (Y = A, Y_N = A_N), hand-written
* A differential pair on the bias track with a pfet_01v8_hvt current-mirror load gives one
* full-swing node d2 = ~A; two inverters give Y = ~d2 and Y_N = ~Y.
.subckt nt_dcv__cml2d_1 A A_N Y Y_N BIAS VPWR VGND VPB VNB
XN1 d1 A_N T VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 d2 A T VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1 T BIAS VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT2 T BIAS VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 d1 d1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 d2 d1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN3 Y d2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 Y d2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4 Y_N Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 Y_N Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
