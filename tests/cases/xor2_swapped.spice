* MUTANT: gate nets B and B_N swapped between XN2 and XN3 (wrong logic).
* Y = (A & B_N) | (A_N & B) (XOR), Y_N = (A & B) | (A_N & B_N) (XNOR).
* A rail is pulled down when its complement function is true:
*   Y   falls for A&B   (XN1,XN3) and A_N&B_N (XN4,XN6)
*   Y_N falls for A&B_N (XN1,XN2) and A_N&B   (XN4,XN5)
.subckt nt_dcv__xor2_1 A A_N B B_N Y Y_N VPWR VGND VPB VNB
XP1 Y   Y_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 Y_N Y   VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 n1  A   VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 Y_N B   n1   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Y   B_N n1   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 n2  A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 Y_N B   n2   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 Y   B_N n2   VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
