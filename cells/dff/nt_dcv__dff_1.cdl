* nt_dcv__dff_1: dual-rail positive-edge D flip-flop, hand-written from the circuit (not extracted)
* Master-slave of two clocked DCVSL latches (static: each latch is a cross-coupled
* inverter pair written by two nfet stacks), a clock inverter and static output
* inverters per rail.  Master transparent while CLK = 0 (CKN = 1), slave while CLK = 1.
* Q = D and Q_N = D_N sampled at the rising edge of CLK.
.subckt nt_dcv__dff_1 CLK D D_N Q Q_N VPWR VGND VPB VNB
* clock inverter CKN = ~CLK
XNK CKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPK CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master write stacks: M low when D_N & CKN, M_N low when D & CKN
XNM1 M D_N m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNM2 m1 CKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNM3 M_N D m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNM4 m2 CKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master latch: cross-coupled inverters
XNM5 M_N M VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNM6 M M_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPM1 M_N M VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
XPM2 M M_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
* slave write stacks: S_N low when M & CLK, S low when M_N & CLK
XNS1 S_N M s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS2 s1 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS3 S M_N s2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS4 s2 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave latch: cross-coupled inverters
XNS5 S S_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNS6 S_N S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPS1 S S_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
XPS2 S_N S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
* static output inverters per rail: Q = ~S_N, Q_N = ~S
XNQ Q S_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPQ Q S_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNQN Q_N S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPQN Q_N S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
