// Four-bit two-way select
module mux4 (
    input  [3:0] a,
    input  [3:0] b,
    input        s,
    output [3:0] y
);
    assign y = s ? b : a;
endmodule
