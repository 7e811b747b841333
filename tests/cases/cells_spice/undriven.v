module chain(IN, OUT);
  input IN;
  output OUT;
  wire a;
  wire b;
  sky130_fd_sc_hd__inv_1 _1_ (.A(IN), .Y(a));
  sky130_fd_sc_hd__inv_1 _3_ (.A(b), .Y(OUT));
endmodule
