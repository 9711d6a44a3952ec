// mu_c2_1: two-input Muller C-element, behavioural model
// Y copies the inputs when they agree and holds while they differ. It starts unknown.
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
    always @(A or B)
        if (A === B) state = A;

    assign Y = state;
endmodule
