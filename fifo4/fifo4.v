// fifo4: four-stage two-phase micropipeline
module fifo4 (
    input        rin,
    output       ain,
    input  [3:0] din,
    output       rout,
    input        aout,
    output [3:0] dout,
    input        clr
);
    // Handshake nets of the four stages
    wire request_2, request_3, request_4;
    wire gated_request_1, gated_request_2, gated_request_3, gated_request_4;
    wire gated_ack_1, gated_ack_2, gated_ack_3, gated_ack_4;
    wire capture_1, capture_2, capture_3, capture_4;
    wire capture_done_2, capture_done_3, capture_done_4;
    wire pass_done_1, pass_done_2, pass_done_3, pass_done_4;
    wire delay_2_mid, delay_2_mid_b, delay_2_mid_c, delay_2_mid_d;
    wire delay_3_mid, delay_3_mid_b, delay_3_mid_c, delay_3_mid_d, delay_3_mid_e, delay_3_mid_f;
    wire delay_out_mid;

    // Words between the stages
    wire [3:0] q1, q2, q3;
    wire [2:0] q4;
    wire [2:0] gray_in;
    wire [1:0] swapped, unswapped;
    wire [1:0] swap_level, unswap_level, swap_inverse, unswap_inverse;
    wire       parity_10;

    // Gate each request with clr
    sky130_fd_sc_hd__and2b_1 request_gate_1 (.A_N(clr), .B(rin), .X(gated_request_1));
    sky130_fd_sc_hd__and2b_1 request_gate_2 (.A_N(clr), .B(request_2), .X(gated_request_2));
    sky130_fd_sc_hd__and2b_1 request_gate_3 (.A_N(clr), .B(request_3), .X(gated_request_3));
    sky130_fd_sc_hd__and2b_1 request_gate_4 (.A_N(clr), .B(request_4), .X(gated_request_4));

    // Gate each acknowledge with clr
    // mu_c2b_1 copies with B = 1 and mu_c2_1 with B = 0, and the nor2 also gives mu_c2_1 the
    // inverted acknowledge that mu_c2b_1 has as its bubble.
    sky130_fd_sc_hd__or2_1  ack_gate_1 (.A(pass_done_1), .B(clr), .X(gated_ack_1));
    sky130_fd_sc_hd__nor2_1 ack_gate_2 (.A(pass_done_2), .B(clr), .Y(gated_ack_2));
    sky130_fd_sc_hd__or2_1  ack_gate_3 (.A(pass_done_3), .B(clr), .X(gated_ack_3));
    sky130_fd_sc_hd__nor2_1 ack_gate_4 (.A(pass_done_4), .B(clr), .Y(gated_ack_4));

    // Control each stage by a C-element
    mu_c2b_1 control_1 (.A(gated_request_1), .B(gated_ack_1), .Y(capture_1));
    mu_c2_1  control_2 (.A(gated_request_2), .B(gated_ack_2), .Y(capture_2));
    mu_c2b_1 control_3 (.A(gated_request_3), .B(gated_ack_3), .Y(capture_3));
    mu_c2_1  control_4 (.A(gated_request_4), .B(gated_ack_4), .Y(capture_4));

    // Latch stage 1 from din
    mu_cplat_1 latch_1_0 (.C(capture_1), .P(capture_done_2), .D(din[0]), .Q(q1[0]), .Cd(ain), .Pd(pass_done_1));
    mu_cplat_1 latch_1_1 (.C(capture_1), .P(capture_done_2), .D(din[1]), .Q(q1[1]), .Cd(), .Pd());
    mu_cplat_1 latch_1_2 (.C(capture_1), .P(capture_done_2), .D(din[2]), .Q(q1[2]), .Cd(), .Pd());
    mu_cplat_1 latch_1_3 (.C(capture_1), .P(capture_done_2), .D(din[3]), .Q(q1[3]), .Cd(), .Pd());

    // Encode stage 1's word in Gray code
    mu_exor2_1 encode_2 (.A(q1[3]), .B(q1[2]), .Y(gray_in[2]));
    mu_exor2_1 encode_1 (.A(q1[2]), .B(q1[1]), .Y(gray_in[1]));
    mu_exor2_1 encode_0 (.A(q1[1]), .B(q1[0]), .Y(gray_in[0]));

    // Latch stage 2 from the Gray word
    mu_cplat_1 latch_2_0 (.C(capture_2), .P(capture_done_3), .D(gray_in[0]), .Q(q2[0]), .Cd(capture_done_2), .Pd(pass_done_2));
    mu_cplat_1 latch_2_1 (.C(capture_2), .P(capture_done_3), .D(gray_in[1]), .Q(q2[1]), .Cd(), .Pd());
    mu_cplat_1 latch_2_2 (.C(capture_2), .P(capture_done_3), .D(gray_in[2]), .Q(q2[2]), .Cd(), .Pd());
    mu_cplat_1 latch_2_3 (.C(capture_2), .P(capture_done_3), .D(q1[3]), .Q(q2[3]), .Cd(), .Pd());

    // Swap bits 0 and 1 while bit 3 is 1
    // mu_gdimux2_1 gives Y = S ? B : A with a reduced swing, so a kit inv_1, the receiver that
    // its stated swing is measured with, restores each bit, and a second inv_1 gives back
    // its sense. With a buf_1 there, a swapped bit stayed at 1.8 V at sf_025C_1v80 when it
    // should have fallen (the matched-delay run of 2026-12-21 06:02 UTC).
    mu_gdimux2_1 swap_0 (.A(q2[0]), .B(q2[1]), .S(q2[3]), .Y(swap_level[0]));
    mu_gdimux2_1 swap_1 (.A(q2[1]), .B(q2[0]), .S(q2[3]), .Y(swap_level[1]));
    sky130_fd_sc_hd__inv_1 swap_restore_0 (.A(swap_level[0]), .Y(swap_inverse[0]));
    sky130_fd_sc_hd__inv_1 swap_restore_1 (.A(swap_level[1]), .Y(swap_inverse[1]));
    sky130_fd_sc_hd__inv_1 swap_drive_0 (.A(swap_inverse[0]), .Y(swapped[0]));
    sky130_fd_sc_hd__inv_1 swap_drive_1 (.A(swap_inverse[1]), .Y(swapped[1]));

    // Latch stage 3 from the swapped word
    mu_cplat_1 latch_3_0 (.C(capture_3), .P(capture_done_4), .D(swapped[0]), .Q(q3[0]), .Cd(capture_done_3), .Pd(pass_done_3));
    mu_cplat_1 latch_3_1 (.C(capture_3), .P(capture_done_4), .D(swapped[1]), .Q(q3[1]), .Cd(), .Pd());
    mu_cplat_1 latch_3_2 (.C(capture_3), .P(capture_done_4), .D(q2[2]), .Q(q3[2]), .Cd(), .Pd());
    mu_cplat_1 latch_3_3 (.C(capture_3), .P(capture_done_4), .D(q2[3]), .Q(q3[3]), .Cd(), .Pd());

    // Swap bits 0 and 1 back
    mu_gdimux2_1 unswap_0 (.A(q3[0]), .B(q3[1]), .S(q3[3]), .Y(unswap_level[0]));
    mu_gdimux2_1 unswap_1 (.A(q3[1]), .B(q3[0]), .S(q3[3]), .Y(unswap_level[1]));
    sky130_fd_sc_hd__inv_1 unswap_restore_0 (.A(unswap_level[0]), .Y(unswap_inverse[0]));
    sky130_fd_sc_hd__inv_1 unswap_restore_1 (.A(unswap_level[1]), .Y(unswap_inverse[1]));
    sky130_fd_sc_hd__inv_1 unswap_drive_0 (.A(unswap_inverse[0]), .Y(unswapped[0]));
    sky130_fd_sc_hd__inv_1 unswap_drive_1 (.A(unswap_inverse[1]), .Y(unswapped[1]));

    // Latch stage 4 from the unswapped word
    mu_cplat_1 latch_4_0 (.C(capture_4), .P(aout), .D(unswapped[0]), .Q(q4[0]), .Cd(capture_done_4), .Pd(pass_done_4));
    mu_cplat_1 latch_4_1 (.C(capture_4), .P(aout), .D(unswapped[1]), .Q(q4[1]), .Cd(), .Pd());
    mu_cplat_1 latch_4_2 (.C(capture_4), .P(aout), .D(q3[2]), .Q(q4[2]), .Cd(), .Pd());
    mu_cplat_1 latch_4_3 (.C(capture_4), .P(aout), .D(q3[3]), .Q(dout[3]), .Cd(), .Pd());

    // Decode the Gray word onto dout
    // Two levels of XOR: dout[1] = g3 ^ g2 ^ g1 and dout[0] = (g3 ^ g2) ^ (g1 ^ g0).
    mu_exor2_1 decode_2  (.A(dout[3]), .B(q4[2]), .Y(dout[2]));
    mu_exor2_1 decode_10 (.A(q4[1]), .B(q4[0]), .Y(parity_10));
    mu_exor2_1 decode_1  (.A(dout[2]), .B(q4[1]), .Y(dout[1]));
    mu_exor2_1 decode_0  (.A(dout[2]), .B(parity_10), .Y(dout[0]));

    // Delay each request out by its matched delay
    // Chosen by the matched-delay run of 2026-12-21 06:57 UTC at ss_100C_1v60 and checked at
    // the other corners (user guide, fifo4, Matched delays). The swap and unswap lines are long
    // because the GDI path slows down less than the delay cells at the faster corners.
    sky130_fd_sc_hd__dlymetal6s2s_1 delay_1_a   (.A(ain), .X(request_2));

    sky130_fd_sc_hd__dlymetal6s6s_1 delay_2_a   (.A(capture_done_2), .X(delay_2_mid));
    sky130_fd_sc_hd__dlygate4sd3_1  delay_2_b   (.A(delay_2_mid), .X(delay_2_mid_b));
    sky130_fd_sc_hd__dlygate4sd3_1  delay_2_c   (.A(delay_2_mid_b), .X(delay_2_mid_c));
    sky130_fd_sc_hd__dlygate4sd3_1  delay_2_d   (.A(delay_2_mid_c), .X(delay_2_mid_d));
    sky130_fd_sc_hd__dlygate4sd1_1  delay_2_e   (.A(delay_2_mid_d), .X(request_3));

    sky130_fd_sc_hd__dlygate4sd3_1  delay_3_a   (.A(capture_done_3), .X(delay_3_mid));
    sky130_fd_sc_hd__dlygate4sd3_1  delay_3_b   (.A(delay_3_mid), .X(delay_3_mid_b));
    sky130_fd_sc_hd__dlygate4sd3_1  delay_3_c   (.A(delay_3_mid_b), .X(delay_3_mid_c));
    sky130_fd_sc_hd__dlygate4sd3_1  delay_3_d   (.A(delay_3_mid_c), .X(delay_3_mid_d));
    sky130_fd_sc_hd__dlygate4sd3_1  delay_3_e   (.A(delay_3_mid_d), .X(delay_3_mid_e));
    sky130_fd_sc_hd__dlygate4sd3_1  delay_3_f   (.A(delay_3_mid_e), .X(delay_3_mid_f));
    sky130_fd_sc_hd__dlygate4sd3_1  delay_3_g   (.A(delay_3_mid_f), .X(request_4));

    sky130_fd_sc_hd__dlygate4sd1_1  delay_out_a (.A(capture_done_4), .X(delay_out_mid));
    sky130_fd_sc_hd__dlygate4sd1_1  delay_out_b (.A(delay_out_mid), .X(rout));
endmodule
