* nt_dcv__xor3_4: DCVSL xor3 / xnor3 (full-adder sum) with a static output stage of 4 fingers per inverter,
* hand-written from the circuit (not extracted).
* Y = A ^ B ^ C, Y_N = ~Y. Core = nt_dcv__xor3u_1 with its rails as internal nets
*   q (= Y) and q_n (= Y_N); the output stage inverts them: Y = ~q_n, Y_N = ~q.
.subckt nt_dcv__xor3_4 A A_N B B_N C C_N Y Y_N VPWR VGND VPB VNB
* steering: q low when A_N & xnor(B,C) or A & xor(B,C)
XN1 q A_N x1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 q A x2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* q_n low when A & xnor(B,C) or A_N & xor(B,C)
XN3 q_n A x1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 q_n A_N x2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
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
XP1A q q_n py VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP1B py q_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2A q_n q pyn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2B pyn q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output stage: one inverter per rail (nesttile.outstage)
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
