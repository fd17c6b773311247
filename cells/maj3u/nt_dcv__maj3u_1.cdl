* nt_dcv__maj3u_1: DCVSL majority-of-3 (full-adder carry), hand-written from the circuit (not extracted)
* Y = AB | AC | BC, Y_N = ~Y. Each tree has the form (A|B) & (C | A&B):
*   Y_N low: Y_N-C-m, m-(A||B)-VGND, Y_N-A-k-B-m
*   Y   low: Y-C_N-mn, mn-(A_N||B_N)-VGND, Y-A_N-kn-B_N-mn
* Two cross-coupled pfet_01v8_hvt loads (two series gates each) restore the high rail.
.subckt nt_dcv__maj3u_1 A A_N B B_N C C_N Y Y_N VPWR VGND VPB VNB
* Y_N pull-down
XN1 Y_N C m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 Y_N A k VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 k B m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* Y pull-down
XN6 Y C_N mn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN7 mn A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 mn B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN9 Y A_N kn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN10 kn B_N mn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* cross-coupled loads, each two series gates (rules pload/pstack; no contact at pyn, py)
XP1A Y_N Y pyn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP1B pyn Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2A Y Y_N py VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2B py Y_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
