// GDI power comparison netlist
module gdipower (a_in, b_in, s_in, y);
  input a_in;
  input b_in;
  input s_in;
  output y;
  wire a;
  wire b;
  wire s;

  sky130_fd_sc_hd__inv_1 inv_a (.A(a_in), .Y(a));
  sky130_fd_sc_hd__inv_1 inv_b (.A(b_in), .Y(b));
  sky130_fd_sc_hd__inv_1 inv_s (.A(s_in), .Y(s));
  mu_gdimux2_1 mux (.A(a), .B(b), .S(s), .Y(y));
endmodule
