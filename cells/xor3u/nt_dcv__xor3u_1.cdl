* nt_dcv__xor3u_1: DCVSL xor3 / xnor3 (full-adder sum), hand-written from the circuit (not extracted)
* Y = A ^ B ^ C, Y_N = ~Y. B/C tree: x1 falls when B == C (xnor), x2 when B != C (xor);
* A steers the tree nodes into the outputs; two cross-coupled pfet_01v8_hvt loads.
.subckt nt_dcv__xor3u_1 A A_N B B_N C C_N Y Y_N VPWR VGND VPB VNB
* steering: Y low when A_N & xnor(B,C) or A & xor(B,C)
XN1 Y A_N x1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y A x2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Y_N low when A & xnor(B,C) or A_N & xor(B,C)
XN3 Y_N A x1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 Y_N A_N x2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* x1 low when B & C
XN5 x1 B m0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 m0 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* x1 low when B_N & C_N
XN7 x1 B_N m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 m1 C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* x2 low when B & C_N
XN9 x2 B m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN10 m2 C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* x2 low when B_N & C
XN11 x2 B_N m3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN12 m3 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* cross-coupled loads, each two series gates (rules pload/pstack; no contact at py, pyn)
XP1A Y Y_N py VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP1B py Y_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2A Y_N Y pyn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2B pyn Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
