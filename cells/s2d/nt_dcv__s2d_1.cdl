* nt_dcv__s2d_1: single-to-dual-rail converter, hand-written from the circuit (not extracted)
* Y_N = ~A (inverter A -> Y_N), Y = A (inverter Y_N -> Y); equal one-finger stages
.subckt nt_dcv__s2d_1 A Y Y_N VPWR VGND VPB VNB
XMN1 Y_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y_N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 Y Y_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 Y Y_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
