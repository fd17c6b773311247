* nt_dcv__inv_4: static inverter, four fingers, hand-written from the circuit (not extracted)
.subckt nt_dcv__inv_4 A Y VPWR VGND VPB VNB
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
