// chain: two buffers in a row, written for the annotation tests
module chain (a,
    y);
 input a;
 output y;

 wire n1;

 sky130_fd_sc_hd__buf_1 first (.A(a),
    .X(n1));
 sky130_fd_sc_hd__buf_1 second (.A(n1),
    .X(y));
endmodule
