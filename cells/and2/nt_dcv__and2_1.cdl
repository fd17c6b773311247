* nt_dcv__and2_1: DCVSL and2 / nand2, hand-written from the circuit (not extracted)
* Y = A & B, Y_N = ~(A & B). Each output is pulled down by the tree for its
* complement; two cross-coupled pfet_01v8_hvt loads restore the high rail.
.subckt nt_dcv__and2_1 A A_N B B_N Y Y_N VPWR VGND VPB VNB
* Y_N low when A & B (series stack)
XN1 Y_N A m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 m1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Y low when A_N | B_N (parallel)
XN3 Y A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 Y B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* cross-coupled loads
XP1 Y Y_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 Y_N Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
.ends
