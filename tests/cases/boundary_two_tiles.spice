* Two DCVSL "tiles": a driver whose cross-coupled loads make the carry rails
* c1 / c1n, and a receiver whose nfet gates take them.  c1 has an R tree:
* drivers on c1.t0, c1.t1 (joined at c1.n0), R2 crosses the boundary to c1.n1,
* which fans out to the two receiver gates c1.t3, c1.t4.
.subckt two a an VPWR VGND
XP1 c1.t0 c1n.t0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 c1n.t1 c1.t1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 c1.t0 an VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 c1n.t1 a VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR1 VGND c1.t3 m1 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR2 m1 c1.t4 x VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XR3 VGND c1n.t3 m2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R1 c1.t0 c1.n0 10
R5 c1.t1 c1.n0 10
R2 c1.n0 c1.n1 50
R3 c1.n1 c1.t3 5
R4 c1.n1 c1.t4 5
R6 c1n.t0 c1n.t1 10
R7 c1n.t1 c1n.t3 40
C1 c1.n1 VGND 0.1f
.ends
