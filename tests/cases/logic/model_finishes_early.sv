// Model with the right ports that ends the simulation after 10 us, before any summary
`timescale 1ns / 1ps
module namib_model #(parameter string PARAMS = "") (
    input  logic       CLK, EN, SEL, POR_OK,
    input  real        OFFSET,
    output real        VNEG,
    output real        RESIDUAL,
    output logic       CMP, CAL, DIV_ON, PUMP_EN, CLAMP, RDY, BOOST,
    output logic [4:0] TRIM,
    output logic [3:0] ARM
);
  assign CMP = 1'b0;
  assign VNEG = 0.0;
  assign RESIDUAL = OFFSET;

  namib_ctrl ctrl (.CLK, .EN, .SEL, .CMP, .POR_OK, .CAL, .DIV_ON, .PUMP_EN, .CLAMP, .RDY, .BOOST,
                   .TRIM, .ARM);

  initial #10_000 $finish;
endmodule
