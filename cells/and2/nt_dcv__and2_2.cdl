* nt_dcv__and2_2: DCVSL and2 / nand2, hand-written from the circuit (not extracted)
* Issue 14: the ratioed rails are internal nets q (= Y) / q_n (= Y_N); a static output
* stage (one inverter of 2 fingers per rail, nesttile.outstage) drives the pins: Y = ~q_n, Y_N = ~q.
* Y = A & B, Y_N = ~(A & B). Each output is pulled down by the tree for its
* complement; two cross-coupled pfet_01v8_hvt loads restore the high rail.
.subckt nt_dcv__and2_2 A A_N B B_N Y Y_N VPWR VGND VPB VNB
* q_n low when A & B (series stack)
XN1 q_n A m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 m1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* q low when A_N | B_N (parallel)
XN3 q A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 q B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* cross-coupled loads
XP1 q q_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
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
