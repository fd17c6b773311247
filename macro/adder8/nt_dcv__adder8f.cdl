* nt_dcv__adder8f: 8-bit dual-rail (DCVSL) ripple-carry adder macro of the nt_dcv library,
* the fast variant (nt_dcv__adder8d is the dense one, same ports).
* Hand-written reference netlist for LVS (not extracted). Hierarchical: it instantiates
* the leaf subcircuits, whose hand-written netlists are included below (netgen flattens
* where the hierarchies differ).
* Per bit, left to right: 2 x inv_1 (sum rails) | xor3 (sum) | tap | maj3 (carry) |
* 2 x inv_1 (carry rails):
*   sq = CI ^ A ^ B (nt_dcv__xor3u_1: the carry on its A pair, the steering devices next
*   to its outputs, so the sum follows the carry by one device), S = ~sq_n, S_N = ~sq;
*   cq = maj(A, B, CI) (nt_dcv__maj3u_1: the carry on C, its top device), CO = ~cq_n,
*   CO_N = ~cq: the static inverters drive the carry wire to the next tile and the
*   sum pins, no external load hangs on a ratioed node.
* The tap ties the n-well (VPB) to VPWR and the substrate (VNB) to VGND, so the macro
* has only VPWR / VGND supply ports.
.include ../../cells/tapvpwrvgnd/nt_dcv__tapvpwrvgnd_1.cdl
.include ../../cells/inv/nt_dcv__inv_1.cdl
.include ../../cells/xor3u/nt_dcv__xor3u_1.cdl
.include ../../cells/maj3u/nt_dcv__maj3u_1.cdl

* one bit: carry in CI/CI_N, carry out CO/CO_N
.subckt nt_dcv__adder8f_bit A A_N B B_N CI CI_N S S_N CO CO_N VPWR VGND
XT VPWR VGND VPWR VGND nt_dcv__tapvpwrvgnd_1
XSN sq S_N VPWR VGND VPWR VGND nt_dcv__inv_1
XSP sq_n S VPWR VGND VPWR VGND nt_dcv__inv_1
XS CI CI_N A A_N B B_N sq sq_n VPWR VGND VPWR VGND nt_dcv__xor3u_1
XC A A_N B B_N CI CI_N cq cq_n VPWR VGND VPWR VGND nt_dcv__maj3u_1
XCP cq_n CO VPWR VGND VPWR VGND nt_dcv__inv_1
XCN cq CO_N VPWR VGND VPWR VGND nt_dcv__inv_1
.ends

* 8 bits abutted, carry rippling c1 .. c7, closing tap at the right end
.subckt nt_dcv__adder8f A[0] A[1] A[2] A[3] A[4] A[5] A[6] A[7]
+ A_N[0] A_N[1] A_N[2] A_N[3] A_N[4] A_N[5] A_N[6] A_N[7]
+ B[0] B[1] B[2] B[3] B[4] B[5] B[6] B[7]
+ B_N[0] B_N[1] B_N[2] B_N[3] B_N[4] B_N[5] B_N[6] B_N[7]
+ CI CI_N
+ S[0] S[1] S[2] S[3] S[4] S[5] S[6] S[7]
+ S_N[0] S_N[1] S_N[2] S_N[3] S_N[4] S_N[5] S_N[6] S_N[7]
+ CO CO_N VPWR VGND
XB0 A[0] A_N[0] B[0] B_N[0] CI CI_N S[0] S_N[0] c1 c1_n VPWR VGND nt_dcv__adder8f_bit
XB1 A[1] A_N[1] B[1] B_N[1] c1 c1_n S[1] S_N[1] c2 c2_n VPWR VGND nt_dcv__adder8f_bit
XB2 A[2] A_N[2] B[2] B_N[2] c2 c2_n S[2] S_N[2] c3 c3_n VPWR VGND nt_dcv__adder8f_bit
XB3 A[3] A_N[3] B[3] B_N[3] c3 c3_n S[3] S_N[3] c4 c4_n VPWR VGND nt_dcv__adder8f_bit
XB4 A[4] A_N[4] B[4] B_N[4] c4 c4_n S[4] S_N[4] c5 c5_n VPWR VGND nt_dcv__adder8f_bit
XB5 A[5] A_N[5] B[5] B_N[5] c5 c5_n S[5] S_N[5] c6 c6_n VPWR VGND nt_dcv__adder8f_bit
XB6 A[6] A_N[6] B[6] B_N[6] c6 c6_n S[6] S_N[6] c7 c7_n VPWR VGND nt_dcv__adder8f_bit
XB7 A[7] A_N[7] B[7] B_N[7] c7 c7_n S[7] S_N[7] CO CO_N VPWR VGND nt_dcv__adder8f_bit
XTE VPWR VGND VPWR VGND nt_dcv__tapvpwrvgnd_1
.ends
