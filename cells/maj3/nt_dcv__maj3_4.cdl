* nt_dcv__maj3_4: DCVSL majority-of-3 (full-adder carry) with a static output stage of 4 fingers per inverter,
* hand-written from the circuit (not extracted).
* Y = AB | AC | BC, Y_N = ~Y. Core = nt_dcv__maj3u_1 with its rails as internal nets:
*   q (= Y) and q_n (= Y_N); the output stage inverts them: Y = ~q_n, Y_N = ~q.
.subckt nt_dcv__maj3_4 A A_N B B_N C C_N Y Y_N VPWR VGND VPB VNB
* q_n pull-down
XN1 q_n C m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 q_n A k VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 k B m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* q pull-down
XN6 q C_N mn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 mn A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 mn B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN9 q A_N kn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN10 kn B_N mn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* cross-coupled loads, each two series gates (rules pload/pstack; no contact at pyn, py)
XP1A q_n q pyn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP1B pyn q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2A q q_n py VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2B py q_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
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
