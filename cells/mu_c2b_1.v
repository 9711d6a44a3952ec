// mu_c2b_1: two-input Muller C-element with a bubbled input B, behavioural model
// Y = C(A, !B): Y copies A when A differs from B and holds while A = B. It starts unknown, and
// an unknown input leaves it unknown unless A or !B, being known, equals its state.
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
    // An unknown input may or may not make the element copy, so the state goes unknown
    // unless A or the inverse of B, being known, already equals it.
    // The block evaluates before its first wait, because a block that waits first sees no
    // event from inputs that hold their values from time 0.
    always begin
        if (A === 1'b0 && B === 1'b1) state = 1'b0;
        else if (A === 1'b1 && B === 1'b0) state = 1'b1;
        else if ((A !== 1'b0 && A !== 1'b1) || (B !== 1'b0 && B !== 1'b1))
            if (A !== state && !B !== state) state = 1'bx;
        @(A or B);
    end

    assign Y = state;
endmodule
