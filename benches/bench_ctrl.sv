// Testbench wrapper around namib_ctrl for the rail and top benches. With MID high it holds the trim at
// mid code, the loop closed and the second pump still, for the pre-trim error; with MID low it is
// namib_ctrl unchanged.

`timescale 1ns / 1ps

module bench_ctrl (
    input  logic       CLK,
    input  logic       EN,
    input  logic       SEL,
    input  logic       CMP,
    input  logic       POR_OK,
    input  logic       MID,
    output logic       CAL,
    output logic       DIV_ON,
    output logic       PUMP_EN,
    output logic       CLAMP,
    output logic       RDY,
    output logic       BOOST,
    output logic [4:0] TRIM,
    output logic [3:0] ARM
);

  logic cal, div_on, pump_en, clamp, rdy, boost;
  logic [4:0] trim;
  logic [3:0] arm;

  namib_ctrl ctrl (
      .CLK(CLK),
      .EN(EN),
      .SEL(SEL),
      .CMP(CMP),
      .POR_OK(POR_OK),
      .CAL(cal),
      .DIV_ON(div_on),
      .PUMP_EN(pump_en),
      .CLAMP(clamp),
      .RDY(rdy),
      .BOOST(boost),
      .TRIM(trim),
      .ARM(arm)
  );

  assign CAL = MID ? 1'b0 : cal;
  assign DIV_ON = MID ? 1'b1 : div_on;
  assign PUMP_EN = MID ? 1'b1 : pump_en;
  assign CLAMP = MID ? 1'b0 : clamp;
  assign RDY = MID ? 1'b0 : rdy;
  assign BOOST = MID ? 1'b0 : boost;
  assign TRIM = MID ? 5'b10000 : trim;
  assign ARM = MID ? 4'b1001 : arm;

endmodule
