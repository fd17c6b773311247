* nt_dcv__mux2_1: DCVSL 2:1 mux, hand-written from the circuit (not extracted)
* Y = S ? D1 : D0 = (S & D1) | (S_N & D0), Y_N = ~Y = (S & D1_N) | (S_N & D0_N).
* Each output is pulled down by the stacks for its complement; two
* cross-coupled pfet_01v8_hvt loads restore the high rail.
.subckt nt_dcv__mux2_1 S S_N D0 D0_N D1 D1_N Y Y_N VPWR VGND VPB VNB
* Y low when S & D1_N
XN1 Y D1_N m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 m1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Y low when S_N & D0_N
XN3 Y D0_N m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 m2 S_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Y_N low when S & D1
XN5 Y_N D1 m3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 m3 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Y_N low when S_N & D0
XN7 Y_N D0 m4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 m4 S_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* cross-coupled loads
XP1 Y Y_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
XP2 Y_N Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
.ends
