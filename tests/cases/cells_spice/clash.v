module chain(IN, OUT);
  input IN;
  output OUT;
  wire a;
  wire A;
  sky130_fd_sc_hd__inv_1 _1_ (.A(IN), .Y(a));
  sky130_fd_sc_hd__inv_1 _2_ (.A(a), .Y(A));
  sky130_fd_sc_hd__inv_1 _3_ (.A(A), .Y(OUT));
endmodule
