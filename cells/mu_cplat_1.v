// mu_cplat_1: capture-pass latch, behavioural model
// Latch U follows D while C = 0, latch L follows D while C = 1, and Q = P ? L : U, so the
// cell is transparent while C = P and holds while they differ. Cd and Pd copy C and P.
// Both latches start unknown.
`timescale 1ns / 1ps
module mu_cplat_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    input  C,
    input  D,
    input  P,
    output Cd,
    output Pd,
    output Q
);
    reg upper;
    reg lower;

    // Follow D in the open latch
    // The block evaluates before its first wait, because a block that waits first sees no
    // event from inputs that hold their values from time 0.
    always begin
        if (C === 1'b0) upper = D;
        if (C === 1'b1) lower = D;
        @(C or D);
    end

    assign Q = P ? lower : upper;
    assign Cd = C;
    assign Pd = P;
endmodule
