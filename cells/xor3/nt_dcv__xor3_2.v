`timescale 1ns / 1ps
`default_nettype none

// nt_dcv__xor3_2: CORE cell of the nt_dcv library (behavioural model, generated)
`celldefine
module nt_dcv__xor3_2 (
    A, A_N, B, B_N, C, C_N, Y, Y_N
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  wire A;
    input  wire A_N;
    input  wire B;
    input  wire B_N;
    input  wire C;
    input  wire C_N;
    output wire Y;
    output wire Y_N;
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

    assign Y = (A & B_N & C_N) | (A_N & B & C_N) | (A_N & B_N & C) | (A & B & C);
    assign Y_N = (A_N & B_N & C_N) | (A & B & C_N) | (A & B_N & C) | (A_N & B & C);

    /* verilator lint_off SPECIFYIGN */   // timing paths: for event simulators only
    specify
        (A => Y) = (0.276, 0.538);
        (A_N => Y) = (0.281, 0.486);
        (B => Y) = (0.351, 0.748);
        (B_N => Y) = (0.338, 0.792);
        (C => Y) = (0.364, 0.835);
        (C_N => Y) = (0.356, 0.872);
        (A => Y_N) = (0.275, 0.529);
        (A_N => Y_N) = (0.28, 0.501);
        (B => Y_N) = (0.355, 0.767);
        (B_N => Y_N) = (0.339, 0.81);
        (C => Y_N) = (0.364, 0.834);
        (C_N => Y_N) = (0.356, 0.87);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
`default_nettype wire
