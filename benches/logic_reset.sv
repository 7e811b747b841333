// Reset test of namib_ctrl: no output bit may be unknown once reset has been asserted

`timescale 1ns / 1ps

module logic_reset;

  logic clk = 1'b0;
  logic en = 1'b1;
  logic sel = 1'b0;
  logic cmp = 1'b0;
  logic por_ok = 1'b0;

  logic cal, div_on, pump_en, clamp, rdy, boost;
  logic [4:0] trim;
  logic [3:0] arm;
  logic [14:0] outputs;

  namib_ctrl dut (
      .CLK(clk),
      .EN(en),
      .SEL(sel),
      .CMP(cmp),
      .POR_OK(por_ok),
      .CAL(cal),
      .DIV_ON(div_on),
      .PUMP_EN(pump_en),
      .CLAMP(clamp),
      .RDY(rdy),
      .BOOST(boost),
      .TRIM(trim),
      .ARM(arm)
  );

  assign outputs = {cal, div_on, pump_en, clamp, rdy, boost, trim, arm};

  always #25 clk = ~clk;

  // sampling
  int samples = 0;
  int unknown = 0;
  int reports = 0;
  bit armed = 1'b0;
  string phase = "POR_OK low, EN high";

  task automatic sample;
    int bits;
    bits = 0;
    for (int i = 0; i < 15; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) bits++;
    samples++;
    if (bits > 0) begin
      unknown += bits;
      if (reports < 10)
        $display("UNKNOWN %0.1f ns, %s: CAL %b DIV_ON %b PUMP_EN %b CLAMP %b RDY %b BOOST %b TRIM %b ARM %b",
                 $realtime, phase, cal, div_on, pump_en, clamp, rdy, boost, trim, arm);
      reports++;
    end
  endtask

  // both clock phases, and every output change in between
  always @(clk) if (armed) #1 sample();
  always @(outputs) if (armed) sample();

  // CMP from a fixed-seed LFSR once released
  logic [15:0] lfsr = 16'hace1;

  always @(negedge clk) begin
    if (en && por_ok) begin
      lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      cmp <= lfsr[0];
    end
  end

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #7;
  endtask

  initial begin
    // reset is asserted from time zero; sampling starts just after its first clock edge
    @(posedge clk);
    #1;
    armed = 1'b1;
    sample();
    cycles(10);

    phase = "POR_OK low, EN low";
    en = 1'b0;
    cycles(10);

    phase = "POR_OK high, EN low";
    por_ok = 1'b1;
    cycles(10);

    // released through hold, search and regulation, SEL moving
    phase = "released";
    en = 1'b1;
    for (int i = 0; i < 8; i++) begin
      cycles(37);
      sel = ~sel;
    end

    phase = "EN pulse";
    en = 1'b0;
    cycles(2);
    en = 1'b1;
    phase = "released again";
    cycles(150);

    phase = "POR_OK drop";
    por_ok = 1'b0;
    cycles(10);
    por_ok = 1'b1;
    phase = "released after POR_OK";
    cycles(150);

    $display("reset test: %0d samples", samples);
    $display("x_after_reset = %0d", unknown);
    $finish;
  end

endmodule
