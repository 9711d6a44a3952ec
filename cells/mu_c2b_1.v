// mu_c2b_1: two-input Muller C-element with a bubbled input B, behavioural model
// Y = C(A, !B): Y copies A when A differs from B and holds while A = B. It starts unknown.
`timescale 1ns / 1ps
module mu_c2b_1 (
`ifdef USE_POWER_PINS
    inout VPWR,
    inout VGND,
    inout VPB,
    inout VNB,
`endif
    input  A,
    input  B,
    output Y
);
    reg state;

    // Copy A while the inputs differ
    always @(A or B)
        if (A !== B) state = A;

    assign Y = state;
endmodule
