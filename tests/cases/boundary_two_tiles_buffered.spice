* Two buffered DCVSL "tiles": the driver's cross-coupled nodes q / qn (internal:
* they drive only the loads and the output inverters) are inverted onto the carry
* rails c1 / c1n by static inverters (pfet from VPWR, nfet to VGND, same gate);
* the receiver's nfet gates take c1 / c1n.  R2 on c1 and R7 on c1n cross the boundary.
.subckt twob a an VPWR VGND
XP1 q.t0 qn.t0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP2 qn.t1 q.t1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN1 q.t0 an VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 qn.t1 a VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO1 c1.t0 qn.t2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNO1 c1.t1 qn.t2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO2 c1n.t0 q.t2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNO2 c1n.t1 q.t2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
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
R8 q.t0 q.t2 20
R9 qn.t1 qn.t2 20
R10 qn.t0 qn.t1 20
C1 c1.n1 VGND 0.1f
.ends
