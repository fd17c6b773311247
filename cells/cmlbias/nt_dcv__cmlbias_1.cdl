* nt_dcv__cmlbias_1: CML bias generator (current-mirror reference), hand-written from the circuit
* Two pfet_01v8_hvt with the gate at VGND (the CML load device) feed three diode-connected
* nfet_01v8 fingers; BIAS (gate = drain) drives the tails of a CML row through the bias track.
.subckt nt_dcv__cmlbias_1 BIAS VPWR VGND VPB VNB
XP1 BIAS VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 BIAS VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 BIAS BIAS VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 BIAS BIAS VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 BIAS BIAS VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
