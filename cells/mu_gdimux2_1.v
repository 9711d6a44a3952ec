// mu_gdimux2_1: two-transistor GDI select, behavioural model
// Y follows A while S = 0 and B while S = 1. The transistor level reaches only a stated
// swing, which the cell's levels in signoff/mutrim.toml give.
`timescale 1ns / 1ps
module mu_gdimux2_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    input  A,
    input  B,
    input  S,
    output Y
);
    assign Y = S ? B : A;
endmodule
