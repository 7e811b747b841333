module pair(A, Y);
  input A;
  output Y;
  sky130_fd_sc_hd__inv_1 _1_ (.A(A), .Y(Y));
  sky130_fd_sc_hd__inv_1 _2_ (.A(A), .Y(Y));
endmodule
