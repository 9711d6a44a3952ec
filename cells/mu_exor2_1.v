// mu_exor2_1: event XOR, behavioural model
// An event on either input makes an event on Y.
`timescale 1ns / 1ps
module mu_exor2_1 (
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
    assign Y = A ^ B;
endmodule
