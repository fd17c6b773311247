* nt_dcv__xor2_1: DCVSL xor2 / xnor2, hand-written from the circuit (not extracted)
* Y = A ^ B, Y_N = ~(A ^ B). Each output is pulled down by the stack for its
* complement; two cross-coupled pfet_01v8_hvt loads restore the high rail.
.subckt nt_dcv__xor2_1 A A_N B B_N Y Y_N VPWR VGND VPB VNB
* Y low when A & B
XN1 Y B m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 m1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Y low when A_N & B_N
XN3 Y B_N m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 m2 A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Y_N low when A & B_N
XN5 Y_N B_N m3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 m3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Y_N low when A_N & B
XN7 Y_N B m4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 m4 A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* cross-coupled loads
XP1 Y Y_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
XP2 Y_N Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
.ends
