// Self-checking testbench of namib_ctrl inside the real-number model

`timescale 1ns / 1ps

// Icarus cannot pass a parameter on to a string parameter (only a literal), so the model's
// parameter file comes in as a macro.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "tests/cases/logic/model_tt.params"
`endif

module logic_tb;

  localparam string PARAMS = `MODEL_PARAMS;

  localparam real PERIOD_NS = 50.0;
  localparam real DEAD_NS = 1000.0;
  localparam real CAL_MIN_NS = 2900.0;
  localparam real CAL_MAX_NS = 3200.0;
  localparam real START_NS = 20000.0;
  localparam real RAIL_V = -1.2;
  localparam logic [3:0] THROW1 = 4'b1001;
  localparam logic [3:0] THROW2 = 4'b0110;

  // offsets of the trim cases, in LSB of the comparator trim
  localparam int CASES = 8;

  function automatic real offset_lsb(input int index);
    case (index)
      0: return -14.3;
      1: return -9.6;
      2: return -3.2;
      3: return -0.4;
      4: return 0.3;
      5: return 2.7;
      6: return 8.1;
      default: return 14.6;
    endcase
  endfunction

  logic clk = 1'b0;
  logic en = 1'b0;
  logic sel = 1'b0;
  logic por_ok = 1'b0;
  real offset = 0.0;

  real vneg, residual;
  logic cmp, cal, div_on, pump_en, clamp, rdy, boost;
  logic [4:0] trim;
  logic [3:0] arm;

  namib_model #(.PARAMS(`MODEL_PARAMS)) dut (
      .CLK(clk),
      .EN(en),
      .SEL(sel),
      .POR_OK(por_ok),
      .OFFSET(offset),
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

  always #(PERIOD_NS / 2) clk = ~clk;

  // check bookkeeping
  int checks = 0;
  int failures = 0;
  bit finished = 1'b0;
  real comp_lsb = 0.0;
  real worst_residual_lsb = 0.0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.1f ns: %s", $realtime, what);
    end
  endtask

  typedef enum {
    WATCH_CAL,
    WATCH_RDY
  } watch_t;

  function automatic logic level_of(input watch_t watch);
    return watch == WATCH_CAL ? cal : rdy;
  endfunction

  // Polls once a nanosecond, so a wait is bounded by its count. A miss returns -1.
  task automatic wait_level(input watch_t watch, input logic level, input real limit_ns,
                            output real waited);
    real start;
    bit seen;
    start = $realtime;
    seen = 1'b0;
    waited = -1.0;
    for (int i = 0; i <= int'(limit_ns) && !seen; i++) begin
      if (level_of(watch) === level) begin
        seen = 1'b1;
        waited = $realtime - start;
      end else begin
        #1;
      end
    end
  endtask

  // inputs change 7 ns after a rising clock edge
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #7;
  endtask

  task automatic hold_ns(input real time_ns);
    cycles(int'(time_ns / PERIOD_NS));
  endtask

  // comp_lsb from the model's parameter file
  task automatic read_params;
    int file, fields;
    string line, name;
    real value;
    file = $fopen(PARAMS, "r");
    check(file != 0, $sformatf("cannot open the parameter file '%s'", PARAMS));
    if (file != 0) begin
      while (!$feof(file)) begin
        line = "";
        void'($fgets(line, file));
        fields = $sscanf(line, "%s %f", name, value);
        if (fields == 2 && name == "comp_lsb") comp_lsb = value;
      end
      $fclose(file);
    end
    check(comp_lsb > 0.0 && comp_lsb < 0.01, $sformatf("comp_lsb %g V in '%s'", comp_lsb, PARAMS));
  endtask

  // outputs while held in reset
  task automatic check_reset_values(input string when);
    check({cal, div_on, pump_en, clamp, rdy, boost, trim, arm} === {6'b000100, 5'b10000, 4'b0000},
          $sformatf("%s: CAL %b DIV_ON %b PUMP_EN %b CLAMP %b RDY %b BOOST %b TRIM %b ARM %b",
                    when, cal, div_on, pump_en, clamp, rdy, boost, trim, arm));
  endtask

  // one calibration from EN (or POR_OK) rising to RDY
  task automatic calibrate_and_start(input string name);
    real enabled_at, waited, cal_ns, residual_lsb;
    enabled_at = $realtime;

    wait_level(WATCH_CAL, 1'b1, 4 * PERIOD_NS, waited);
    check(waited >= 0.0, $sformatf("%s: CAL did not rise within 4 clock periods", name));
    if (waited < 0.0) return;

    wait_level(WATCH_CAL, 1'b0, CAL_MAX_NS, waited);
    cal_ns = $realtime - enabled_at;
    check(waited >= 0.0 && cal_ns >= CAL_MIN_NS && cal_ns <= CAL_MAX_NS,
          $sformatf("%s: calibration took %0.1f ns, expected %0.0f to %0.0f ns", name, cal_ns,
                    CAL_MIN_NS, CAL_MAX_NS));
    if (waited < 0.0) return;

    #5;
    check(pump_en && div_on && !clamp && !rdy,
          $sformatf("%s: after CAL PUMP_EN %b DIV_ON %b CLAMP %b RDY %b", name, pump_en, div_on,
                    clamp, rdy));
    residual_lsb = residual / comp_lsb;
    if ((residual_lsb < 0 ? -residual_lsb : residual_lsb) > worst_residual_lsb)
      worst_residual_lsb = residual_lsb < 0 ? -residual_lsb : residual_lsb;
    check(residual_lsb <= 1.0 && residual_lsb >= -1.0,
          $sformatf("%s: offset %0.3f mV, TRIM %0d leaves %0.3f mV (%0.2f LSB)", name,
                    offset * 1e3, trim, residual * 1e3, residual_lsb));

    wait_level(WATCH_RDY, 1'b1, START_NS - ($realtime - enabled_at), waited);
    check(waited >= 0.0, $sformatf("%s: no RDY within %0.0f ns of enable", name, START_NS));
  endtask

  // throw selection in regulation
  task automatic expect_throw(input string name);
    check(arm === (sel ? THROW2 : THROW1), $sformatf("%s: SEL %b but ARM %b", name, sel, arm));
  endtask

  task automatic select(input logic level, input string name);
    sel = level;
    hold_ns(500.0);
    check(arm === 4'b0000, $sformatf("%s: ARM %b 500 ns after SEL changed", name, arm));
    hold_ns(800.0);
    expect_throw(name);
  endtask

  // break-before-make, on every change of ARM
  logic [3:0] last_arm = 4'b0000;
  logic [3:0] last_on = 4'b0000;
  real off_since = 0.0;

  always @(arm) begin
    if ($realtime > 0.0) begin
      if (unknown({12'b0, arm})) begin
        check(1'b0, $sformatf("ARM %b unknown", arm));
      end else if (arm == 4'b0000) begin
        off_since = $realtime;
      end else begin
        check(!(arm[0] && arm[1]) && !(arm[2] && arm[3]),
              $sformatf("ARM %b turns on both arms of one throw", arm));
        check(arm == THROW1 || arm == THROW2, $sformatf("ARM %b is not a throw", arm));
        if (last_arm != 4'b0000)
          check(1'b0, $sformatf("ARM went from %b to %b without all arms off", last_arm, arm));
        else if (last_on != 4'b0000 && arm != last_on)
          check($realtime - off_since >= DEAD_NS - 0.001,
                $sformatf("ARM %b after %0.1f ns with all arms off, expected %0.0f ns", arm,
                          $realtime - off_since, DEAD_NS));
        last_on = arm;
      end
      last_arm = arm;
    end
  end

  // calibration before RDY
  bit cal_done = 1'b0;

  always @(negedge en or negedge por_ok) cal_done = 1'b0;
  always @(negedge cal) if (en && por_ok) cal_done = 1'b1;

  // CMP as the logic samples it; the model moves CMP 2 ns after each edge, so no race.
  // Once the loop has run eight periods, RDY must follow the first edge that sees CMP low.
  logic cmp_at_edge = 1'b0;
  int edges_in_run = -1;
  int edges_waiting = -1;

  always @(posedge clk) begin
    cmp_at_edge = cmp;
    if (cal || rdy || !en || !por_ok) begin
      edges_in_run = cal ? 0 : -1;
      edges_waiting = -1;
    end else if (edges_in_run >= 0) begin
      edges_in_run++;
      if (edges_waiting >= 0) edges_waiting++;
      else if (edges_in_run > 8 && !cmp_at_edge) edges_waiting = 0;
      if (edges_waiting > 1) begin
        check(1'b0, "RDY did not follow the first skipped decision");
        edges_in_run = -1;
        edges_waiting = -1;
      end
    end
  end

  // RDY rises on a skipped decision, with the rail in band
  always @(posedge rdy) begin
    check(cmp_at_edge === 1'b0, "RDY rose on a clock edge that saw CMP high");
    check(cal_done && !cal && pump_en,
          $sformatf("RDY rose with CAL %b PUMP_EN %b before a finished calibration", cal, pump_en));
    check(vneg < -1.14 && vneg > -1.26, $sformatf("RDY rose with VNEG at %0.4f V", vneg));
  end

  always @(negedge rdy)
    if ($realtime > 0.0) check(!(en && por_ok), "RDY fell while enabled");

  // Sampled once a period between clock edges. A fault counts once until it clears.
  bit regulating = 1'b0;
  logic [4:0] held_trim;
  bit [5:0] active = 6'b000000;
  bit rdy_before = 1'b0;

  // Icarus's $isunknown misreads a concatenation, so the XOR reduction stands in.
  function automatic bit unknown(input logic [15:0] word);
    return (^word) === 1'bx;
  endfunction

  task automatic episode(input int index, input bit bad, input string what);
    if (bad && !active[index]) check(1'b0, what);
    active[index] = bad;
  endtask

  always @(negedge clk) begin
    if ($realtime > 100.0) begin
      episode(0, unknown({cmp, cal, div_on, pump_en, clamp, rdy, boost, trim, arm}),
              $sformatf("unknown output: CMP %b CAL %b DIV_ON %b PUMP_EN %b CLAMP %b RDY %b BOOST %b TRIM %b ARM %b",
                        cmp, cal, div_on, pump_en, clamp, rdy, boost, trim, arm));
      episode(1, rdy && cal, "RDY high during calibration");
      episode(2, boost && (cal || !pump_en || (rdy && rdy_before)),
              $sformatf("BOOST with CAL %b RDY %b PUMP_EN %b", cal, rdy, pump_en));
      episode(3, !(en && por_ok) && (pump_en || !clamp || arm != 4'b0000),
              $sformatf("held off but PUMP_EN %b CLAMP %b ARM %b", pump_en, clamp, arm));
      episode(4, cal && (pump_en || div_on || !clamp),
              $sformatf("calibrating with PUMP_EN %b DIV_ON %b CLAMP %b", pump_en, div_on, clamp));
      episode(5, en && por_ok && rdy && (!pump_en || !div_on || clamp || vneg > -1.14 || vneg < -1.26),
              $sformatf("RDY high but PUMP_EN %b DIV_ON %b CLAMP %b VNEG %0.4f V",
                        pump_en, div_on, clamp, vneg));
    end

    // BOOST is registered and falls one period after RDY rises
    rdy_before = rdy;

    // TRIM is frozen in regulation
    if (pump_en && !cal) begin
      if (!regulating) held_trim = trim;
      else if (trim !== held_trim)
        check(1'b0, $sformatf("TRIM moved from %b to %b in regulation", held_trim, trim));
      regulating = 1'b1;
    end else begin
      regulating = 1'b0;
    end
  end

  // Every wait is bounded, so this fires only on a testbench fault. It still counts.
  initial begin
    #5_000_000;
    check(1'b0, "watchdog: the sequence did not end within 5 ms");
    $display("logic bench: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  final if (!finished) $display("logic bench ended before its last check");

  // sequence
  initial begin
    read_params();
    offset = 4.4 * comp_lsb;

    // supply up with EN low
    #1007;
    check_reset_values("POR_OK low");
    por_ok = 1'b1;
    cycles(10);
    check_reset_values("EN low");
    check(vneg < 0.01 && vneg > -0.01, $sformatf("VNEG %0.4f V with EN low", vneg));

    // first start-up, SEL moved in the hold and in the search
    en = 1'b1;
    fork
      calibrate_and_start("first start");
      begin
        hold_ns(1200.0);
        sel = 1'b1;
        hold_ns(1300.0);
        sel = 1'b0;
      end
    join
    hold_ns(1500.0);
    expect_throw("first start");
    check(vneg > RAIL_V * 1.05 && vneg < RAIL_V * 0.95,
          $sformatf("VNEG %0.4f V after RDY", vneg));

    // SEL in regulation
    select(1'b1, "SEL to throw 2");
    select(1'b0, "SEL to throw 1");

    // SEL changes inside the dead time
    sel = 1'b1;
    hold_ns(500.0);
    select(1'b0, "SEL back inside the dead time");
    sel = 1'b1;
    hold_ns(300.0);
    sel = 1'b0;
    hold_ns(300.0);
    select(1'b1, "SEL twice inside the dead time");
    select(1'b0, "SEL to throw 1 again");

    // 100 ns EN pulse in regulation
    en = 1'b0;
    #5;
    check_reset_values("EN pulse");
    #90;
    check_reset_values("end of EN pulse");
    #5;
    en = 1'b1;
    calibrate_and_start("after EN pulse");
    hold_ns(1500.0);
    expect_throw("after EN pulse");

    // POR_OK drop in regulation
    por_ok = 1'b0;
    #5;
    check_reset_values("POR_OK drop");
    hold_ns(2500.0);
    check_reset_values("POR_OK held low");
    check(vneg < 0.01 && vneg > -0.01, $sformatf("VNEG %0.4f V 2.5 us after POR_OK fell", vneg));
    por_ok = 1'b1;
    calibrate_and_start("after POR_OK drop");
    hold_ns(1500.0);
    expect_throw("after POR_OK drop");

    // trim search over offsets of both signs
    for (int index = 0; index < CASES; index++) begin
      en = 1'b0;
      hold_ns(1000.0);
      offset = offset_lsb(index) * comp_lsb;
      sel = index[0];
      en = 1'b1;
      calibrate_and_start($sformatf("offset %0.1f LSB", offset_lsb(index)));
      hold_ns(1500.0);
      expect_throw($sformatf("offset %0.1f LSB", offset_lsb(index)));
    end

    finished = 1'b1;
    $display("logic bench: worst trim residual %0.2f LSB of %0.3f mV", worst_residual_lsb,
             comp_lsb * 1e3);
    $display("logic bench: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
