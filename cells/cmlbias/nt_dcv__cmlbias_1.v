`timescale 1ns / 1ps
`default_nettype none

// nt_dcv__cmlbias_1: CMLBIAS cell of the nt_dcv library (behavioural model, generated)
`celldefine
module nt_dcv__cmlbias_1 (
    BIAS
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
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
endmodule
`endcelldefine
`default_nettype wire
