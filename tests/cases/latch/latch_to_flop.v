// Latch into a flop
module latch_to_flop (c, d, p, q);
  input c;
  input d;
  input p;
  output q;
  wire l;

  mu_cplat_1 latch (.C(c), .D(d), .P(p), .Q(l));
  sky130_fd_sc_hd__dfxtp_1 flop (.CLK(c), .D(l), .Q(q));
endmodule
