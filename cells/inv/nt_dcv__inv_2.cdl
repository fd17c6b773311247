* nt_dcv__inv_2: static inverter, two fingers, hand-written from the circuit (not extracted)
.subckt nt_dcv__inv_2 A Y VPWR VGND VPB VNB
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
