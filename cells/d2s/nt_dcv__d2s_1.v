`timescale 1ns / 1ps
`default_nettype none

// nt_dcv__d2s_1: CORE cell of the nt_dcv library (behavioural model, generated)
`celldefine
module nt_dcv__d2s_1 (
    A, A_N, X
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  wire A;
    /* verilator lint_off UNUSEDSIGNAL */ input  wire A_N; /* verilator lint_on UNUSEDSIGNAL */  // complementary rail, not in the function
    output wire X;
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

    assign X = A;

    /* verilator lint_off SPECIFYIGN */   // timing paths: for event simulators only
    specify
        (A => X) = (0.249, 0.242);
        (A_N => X) = (0.249, 0.242);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
`default_nettype wire
