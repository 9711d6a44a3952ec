// Case netlist for fifo4/block.tcl: three instances of two Mutrim cells and a kit cell
module case_block (input a, input b, output y);
    wire n1, n2;
    sky130_fd_sc_hd__and2b_1 gate_1 (.A_N(a), .B(b), .X(n1));
    mu_c2b_1 control_1 (.A(n1), .B(b), .Y(n2));
    mu_exor2_1 encode_1 (.A(n2), .B(a), .Y(y));
endmodule
