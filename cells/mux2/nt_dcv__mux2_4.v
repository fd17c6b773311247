`timescale 1ns / 1ps
`default_nettype none

// nt_dcv__mux2_4: CORE cell of the nt_dcv library (behavioural model, generated)
`celldefine
module nt_dcv__mux2_4 (
    S, S_N, D0, D0_N, D1, D1_N, Y, Y_N
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  wire S;
    input  wire S_N;
    input  wire D0;
    input  wire D0_N;
    input  wire D1;
    input  wire D1_N;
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

    assign Y = (S & D1) | (S_N & D0);
    assign Y_N = (S & D1_N) | (S_N & D0_N);

    /* verilator lint_off SPECIFYIGN */   // timing paths: for event simulators only
    specify
        (S => Y) = (0.1, 0.05);
        (S_N => Y) = (0.1, 0.05);
        (D0 => Y) = (0.1, 0.05);
        (D0_N => Y) = (0.1, 0.05);
        (D1 => Y) = (0.1, 0.05);
        (D1_N => Y) = (0.1, 0.05);
        (S => Y_N) = (0.1, 0.05);
        (S_N => Y_N) = (0.1, 0.05);
        (D0 => Y_N) = (0.1, 0.05);
        (D0_N => Y_N) = (0.1, 0.05);
        (D1 => Y_N) = (0.1, 0.05);
        (D1_N => Y_N) = (0.1, 0.05);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
`default_nettype wire
