* nt_dcv__buf_1: static buffer X = A, two inverter stages (n1 = ~A), hand-written from the circuit (not extracted)
.subckt nt_dcv__buf_1 A X VPWR VGND VPB VNB
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
