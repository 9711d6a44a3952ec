// mu_c2_1: two-input Muller C-element, behavioural model
// Y copies the inputs when they agree and holds while they differ. It starts unknown, and an
// unknown input leaves it unknown unless a known input equals its state.
`timescale 1ns / 1ps
module mu_c2_1 (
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

    // Copy agreeing inputs
    // An unknown input may or may not make the element copy, so the state goes unknown
    // unless a known input already equals it, whichever way the unknown one resolves.
    // The block evaluates before its first wait, because a block that waits first sees no
    // event from inputs that hold their values from time 0.
    always begin
        if (A === 1'b0 && B === 1'b0) state = 1'b0;
        else if (A === 1'b1 && B === 1'b1) state = 1'b1;
        else if ((A !== 1'b0 && A !== 1'b1) || (B !== 1'b0 && B !== 1'b1))
            if (A !== state && B !== state) state = 1'bx;
        @(A or B);
    end

    assign Y = state;
endmodule
