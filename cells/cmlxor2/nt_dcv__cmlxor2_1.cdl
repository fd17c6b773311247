* nt_dcv__cmlxor2_1: CML xor2 / xnor2 with stacked pairs, hand-written from the circuit
* Y = A ^ B, Y_N = ~(A ^ B). The lower pair (B, B_N) steers the tail current into one of
* two upper pairs (A, A_N) that are cross-wired onto the outputs; pfet_01v8_hvt loads with
* the gate at VGND. The output that carries the current is the low one.
.subckt nt_dcv__cmlxor2_1 A A_N B B_N Y Y_N BIAS VPWR VGND VPB VNB
* B_N on (B = 0): A pulls Y_N low (Y = 1), A_N pulls Y low (Y = 0)
XU1 Y_N A S1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XU2 Y A_N S1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* B on (B = 1): A pulls Y low (Y = 0), A_N pulls Y_N low (Y = 1)
XU3 Y A S2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XU4 Y_N A_N S2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XL1 S1 B_N T VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XL2 S2 B T VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT1 T BIAS VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XT2 T BIAS VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 Y_N VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 Y VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
