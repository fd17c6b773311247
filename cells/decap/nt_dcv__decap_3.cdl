* nt_dcv__decap_3: decoupling capacitor, hand-written from the circuit (not extracted)
* nfet gate on VPWR, source/drain on VGND; pfet gate on VGND, source/drain on VPWR.
.subckt nt_dcv__decap_3 VPWR VGND VPB VNB
XN1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.54
XP1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25
.ends
