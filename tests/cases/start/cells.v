// Cells held from time 0
// Every input below takes its value in its declaration or from a kit gate whose inputs do, so
// no input changes after time 0 until the bench moves some at 10 ns. Each CASE line gives a
// name, the expected level and the level seen, and DONE gives their count.
`timescale 1ns / 1ps
module start_cells;

    // Gate the C-elements as fifo4 does
    // control_2's mu_c2_1 takes and2b_1 and nor2_1 of clr, control_1's mu_c2b_1 takes
    // and2b_1 and or2_1 of clr.
    reg clr = 1;
    reg request = 0, done = 0;
    wire c2_a, c2_b, c2_y, c2b_a, c2b_b, c2b_y;
    sky130_fd_sc_hd__and2b_1 c2_request (.A_N(clr), .B(request), .X(c2_a));
    sky130_fd_sc_hd__nor2_1  c2_ack     (.A(done), .B(clr), .Y(c2_b));
    sky130_fd_sc_hd__and2b_1 c2b_request (.A_N(clr), .B(request), .X(c2b_a));
    sky130_fd_sc_hd__or2_1   c2b_ack     (.A(done), .B(clr), .X(c2b_b));
    mu_c2_1  c2_gated  (.A(c2_a), .B(c2_b), .Y(c2_y));
    mu_c2b_1 c2b_gated (.A(c2b_a), .B(c2b_b), .Y(c2b_y));

    // Hold the inputs in their declarations
    reg c2_high = 1;
    reg c2b_a_high = 1, c2b_b_low = 0;
    reg latch_c = 0, latch_d = 1, latch_p = 0;
    reg lower_c = 1, lower_d = 0, lower_p = 1;
    reg exor_a = 1, exor_b = 0;
    reg select_a = 0, select_b = 1, select_s = 1;
    reg unknown;
    reg known_low = 0;
    wire c2_high_y, c2b_high_y, latch_q, latch_cd, latch_pd, lower_q, exor_y, select_y;
    wire c2_unknown_y, c2b_unknown_y;
    mu_c2_1    c2_held  (.A(c2_high), .B(c2_high), .Y(c2_high_y));
    mu_c2b_1   c2b_held (.A(c2b_a_high), .B(c2b_b_low), .Y(c2b_high_y));
    mu_cplat_1 latch_held (.C(latch_c), .D(latch_d), .P(latch_p), .Cd(latch_cd), .Pd(latch_pd), .Q(latch_q));
    mu_cplat_1 lower_held (.C(lower_c), .D(lower_d), .P(lower_p), .Cd(), .Pd(), .Q(lower_q));
    mu_exor2_1   exor_held   (.A(exor_a), .B(exor_b), .Y(exor_y));
    mu_gdimux2_1 select_held (.A(select_a), .B(select_b), .S(select_s), .Y(select_y));
    mu_c2_1  c2_unknown  (.A(unknown), .B(known_low), .Y(c2_unknown_y));
    mu_c2b_1 c2b_unknown (.A(unknown), .B(known_low), .Y(c2b_unknown_y));

    integer count = 0;

    // Report one level
    task report(input [8*40-1:0] name, input expected, input seen);
        begin
            $display("CASE %0s %b %b", name, expected, seen);
            count = count + 1;
        end
    endtask

    // Read the levels, move some inputs, read again
    // An unknown input keeps a C-element's unknown state, by the models' unknown-input rules.
    initial begin
        #5;
        report("mu_c2_1.gated.Y", 1'b0, c2_y);
        report("mu_c2b_1.gated.Y", 1'b0, c2b_y);
        report("mu_c2_1.held.Y", 1'b1, c2_high_y);
        report("mu_c2b_1.held.Y", 1'b1, c2b_high_y);
        report("mu_cplat_1.held.Q", 1'b1, latch_q);
        report("mu_cplat_1.held.Cd", 1'b0, latch_cd);
        report("mu_cplat_1.held.Pd", 1'b0, latch_pd);
        report("mu_cplat_1.lower.Q", 1'b0, lower_q);
        report("mu_exor2_1.held.Y", 1'b1, exor_y);
        report("mu_gdimux2_1.held.Y", 1'b1, select_y);
        report("mu_c2_1.unknown.Y", 1'bx, c2_unknown_y);
        report("mu_c2b_1.unknown.Y", 1'bx, c2b_unknown_y);
        #5;
        c2_high = 0;
        latch_c = 1;
        latch_d = 0;
        known_low = 1;
        #5;
        report("mu_c2_1.moved.Y", 1'b0, c2_high_y);
        report("mu_cplat_1.moved.Q", 1'b1, latch_q);
        report("mu_c2b_1.unknown_moved.Y", 1'bx, c2b_unknown_y);
        $display("DONE %0d", count);
        $finish;
    end
endmodule
