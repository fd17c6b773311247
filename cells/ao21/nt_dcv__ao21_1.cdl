* nt_dcv__ao21_1: DCVSL ao21 / aoi21, hand-written from the circuit (not extracted)
* Y = (A1 & A2) | B1, Y_N = ~Y. Each output is pulled down by the tree for its
* complement; two cross-coupled pfet_01v8_hvt loads restore the high rail.
.subckt nt_dcv__ao21_1 A1 A1_N A2 A2_N B1 B1_N Y Y_N VPWR VGND VPB VNB
* Y_N low when (A1 & A2) | B1
XN1 Y_N A1 m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 m1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 Y_N B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Y low when B1_N & (A1_N | A2_N), as two stacks B1_N-A1_N and B1_N-A2_N
XN4 Y B1_N m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 m2 A1_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 Y B1_N m3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 m3 A2_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* cross-coupled loads
XP1 Y Y_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
XP2 Y_N Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
.ends
