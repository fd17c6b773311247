* nt_dcv__mux2_2: DCVSL 2:1 mux, hand-written from the circuit (not extracted)
* Issue 14: the ratioed rails are internal nets q (= Y) / q_n (= Y_N); a static output
* stage (one inverter of 2 fingers per rail, nesttile.outstage) drives the pins: Y = ~q_n, Y_N = ~q.
* Y = S ? D1 : D0 = (S & D1) | (S_N & D0), Y_N = ~Y = (S & D1_N) | (S_N & D0_N).
* Each output is pulled down by the stacks for its complement; two
* cross-coupled pfet_01v8_hvt loads restore the high rail.
.subckt nt_dcv__mux2_2 S S_N D0 D0_N D1 D1_N Y Y_N VPWR VGND VPB VNB
* q low when S & D1_N
XN1 q D1_N m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 m1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* q low when S_N & D0_N
XN3 q D0_N m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 m2 S_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* q_n low when S & D1
XN5 q_n D1 m3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 m3 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* q_n low when S_N & D0
XN7 q_n D0 m4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 m4 S_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* cross-coupled loads
XP1 q q_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
XP2 q_n q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
* output stage: one inverter of 2 fingers per rail (nesttile.outstage)
XNO1a Y q_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNO1b Y q_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO1a Y q_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPO1b Y q_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNO2a Y_N q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNO2b Y_N q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO2a Y_N q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPO2b Y_N q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
