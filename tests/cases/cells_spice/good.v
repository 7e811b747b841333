/* written for the converter's tests */
module toggle(CLK, RST_N, Q, TIE);
  input CLK;
  input RST_N;
  output [1:0] Q;
  output TIE;
  wire _0_;
  wire \state[0] ;
  wire carry;
  (* src = "toggle.sv:9" *)
  sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_ (
    .CLK(CLK),
    .D(_0_),
    .RESET_B(RST_N),
    .Q(\state[0] )
  );
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(\state[0] ),
    .Y(_0_)
  );
  // COUT left open
  sky130_fd_sc_hd__ha_1 _2_ (
    .A(\state[0] ),
    .B(_0_),
    .SUM(carry)
  );
  sky130_fd_sc_hd__conb_1 _3_ (
    .HI(TIE)
  );
  assign Q[0] = \state[0] ;
  assign Q[1] = carry;
endmodule
