* Hand-written static inverter for the function-check tests (not extracted).
.subckt nt_dcv__inv_1 A Y VPWR VGND VPB VNB
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
