// Model bench top: the rail bench's start-up, then 2 ms of regulation at the 5 uA load.
// Prints the model's t_good_us as the rail bench defines it, and writes the rail for the spectrum.

`timescale 1ns / 1ps

// Icarus 13 binds a string parameter of an instance only to a literal, so the parameter file and
// the rail file come in as macros (iverilog -DMODEL_PARAMS=\"path\" -DMODEL_RAIL=\"path\").
`ifndef MODEL_PARAMS
`define MODEL_PARAMS ""
`endif
`ifndef MODEL_RAIL
`define MODEL_RAIL "rail.txt"
`endif

module model_bench;

  localparam real PERIOD = 50.0;
  localparam real EN_RISE = 1000.5;
  localparam real STARTUP_END = 30000.0;
  localparam real RECORD_START = 400000.0;
  localparam real INTERVAL = 6.25;
  localparam int SAMPLES = 262144;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic por_ok = 1'b0;
  real por_ns;

  real vneg, residual;
  logic cmp, cal, div_on, pump_en, clamp, rdy, boost;
  logic [4:0] trim;
  logic [3:0] arm;

  namib_model #(.PARAMS(`MODEL_PARAMS)) model (
      .CLK(clk),
      .EN(en),
      .SEL(1'b0),
      .POR_OK(por_ok),
      .OFFSET(0.0),
      .VNEG(vneg),
      .RESIDUAL(residual),
      .CMP(cmp),
      .CAL(cal),
      .DIV_ON(div_on),
      .PUMP_EN(pump_en),
      .CLAMP(clamp),
      .RDY(rdy),
      .BOOST(boost),
      .TRIM(trim),
      .ARM(arm)
  );

  // clock edges at their 50 % points, as the rail bench's 1 ns edges give them
  initial begin
    #0.5;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial begin
    if (!$value$plusargs("por_ns=%f", por_ns)) $fatal(1, "model_bench: no +por_ns");
    fork
      #(EN_RISE) en = 1'b1;
      #(por_ns) por_ok = 1'b1;
    join
  end

  // start-up: EN rise to the later of DONE and the last entry into +-5 % of -1.20 V
  real done_ns = -1.0;
  real last_out_ns = 0.0;
  bit outside = 1'b1;

  always @(negedge cal) if ($realtime > EN_RISE && done_ns < 0) done_ns = $realtime;

  always @(vneg) begin
    if ($realtime < STARTUP_END) begin
      if (outside || (vneg + 1.2 > 0.06) || (vneg + 1.2 < -0.06)) last_out_ns = $realtime;
      outside = (vneg + 1.2 > 0.06) || (vneg + 1.2 < -0.06);
    end
  end

  // regulation record
  int rail_file;
  real sum, low, high, t_good;

  initial begin
    #(STARTUP_END);
    if (done_ns < 0) $fatal(1, "model_bench: calibration never finished");
    if (last_out_ns > STARTUP_END - 10000.0) $fatal(1, "model_bench: the rail is not good 10 us before the start-up window ends");
    t_good = ((done_ns > last_out_ns ? done_ns : last_out_ns) - EN_RISE) * 1e-3;
    $display("model_t_good_us = %0.4f", t_good);
    $display("model_trim = %0d", trim);

    #(RECORD_START - STARTUP_END);
    rail_file = $fopen(`MODEL_RAIL, "w");
    if (rail_file == 0) $fatal(1, "model_bench: cannot write %s", `MODEL_RAIL);
    $fdisplay(rail_file, "# interval_s %g", INTERVAL * 1e-9);
    sum = 0.0;
    low = vneg;
    high = vneg;
    for (int i = 0; i < SAMPLES; i++) begin
      $fdisplay(rail_file, "%.9e", vneg);
      sum += vneg;
      if (vneg < low) low = vneg;
      if (vneg > high) high = vneg;
      #(INTERVAL);
    end
    $fclose(rail_file);
    $display("model_rail_mean_v = %0.6f", sum / SAMPLES);
    $display("model_ripple_mv = %0.4f", (high - low) * 1e3);
    $finish;
  end

endmodule
