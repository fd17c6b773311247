`timescale 1ns / 1ps
`default_nettype none

// nt_dcv__cmlxor2_1: CML cell of the nt_dcv library (behavioural model, generated)
`celldefine
module nt_dcv__cmlxor2_1 (
    A, A_N, B, B_N, Y, Y_N, BIAS
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  wire A;
    input  wire A_N;
    input  wire B;
    input  wire B_N;
    output wire Y;
    output wire Y_N;
    /* verilator lint_off UNUSEDSIGNAL */ inout  wire BIAS; /* verilator lint_on UNUSEDSIGNAL */  // CML tail bias (analog), no logic
    /* verilator lint_off UNUSEDSIGNAL */   // power pins carry no logic here
`ifdef USE_POWER_PINS
    inout  wire VPWR;
    inout  wire VGND;
    inout  wire VPB;
    inout  wire VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    /* verilator lint_on UNUSEDSIGNAL */

    assign Y = (A & B_N) | (A_N & B);
    assign Y_N = (A & B) | (A_N & B_N);

    /* verilator lint_off SPECIFYIGN */   // timing paths: for event simulators only
    specify
        (A => Y) = (0.106, 0.109);
        (A_N => Y) = (0.106, 0.109);
        (B => Y) = (0.137, 0.138);
        (B_N => Y) = (0.137, 0.138);
        (A => Y_N) = (0.109, 0.106);
        (A_N => Y_N) = (0.109, 0.106);
        (B => Y_N) = (0.138, 0.137);
        (B_N => Y_N) = (0.138, 0.137);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
`default_nettype wire
