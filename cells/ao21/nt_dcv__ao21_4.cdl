* nt_dcv__ao21_4: DCVSL ao21 / aoi21, hand-written from the circuit (not extracted)
* Issue 14: the ratioed rails are internal nets q (= Y) / q_n (= Y_N); a static output
* stage (one inverter of 4 fingers per rail, nesttile.outstage) drives the pins: Y = ~q_n, Y_N = ~q.
* Y = (A1 & A2) | B1, Y_N = ~Y. Each output is pulled down by the tree for its
* complement; two cross-coupled pfet_01v8_hvt loads restore the high rail.
.subckt nt_dcv__ao21_4 A1 A1_N A2 A2_N B1 B1_N Y Y_N VPWR VGND VPB VNB
* q_n low when (A1 & A2) | B1
XN1 q_n A1 m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 m1 A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 q_n B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* q low when B1_N & (A1_N | A2_N), as two stacks B1_N-A1_N and B1_N-A2_N
XN4 q B1_N m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 m2 A1_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN6 q B1_N m3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 m3 A2_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* cross-coupled loads
XP1 q q_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
XP2 q_n q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
* output stage: one inverter of 4 fingers per rail (nesttile.outstage)
XNO1a Y q_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNO1b Y q_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNO1c Y q_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNO1d Y q_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO1a Y q_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPO1b Y q_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPO1c Y q_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPO1d Y q_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNO2a Y_N q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNO2b Y_N q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNO2c Y_N q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNO2d Y_N q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO2a Y_N q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPO2b Y_N q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPO2c Y_N q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XPO2d Y_N q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
