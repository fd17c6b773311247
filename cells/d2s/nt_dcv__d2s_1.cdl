* nt_dcv__d2s_1: dual-to-single-rail output buffer, hand-written from the circuit (not extracted)
* X = A. Differential restoring stage: A pulls n_N low, A_N pulls n low, two
* cross-coupled pfet_01v8_hvt loads restore the high side; inverter n_N -> X.
.subckt nt_dcv__d2s_1 A A_N X VPWR VGND VPB VNB
XNA n_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNAN n A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 n n_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 n_N n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNI X n_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI X n_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
