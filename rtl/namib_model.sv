// Real-number model of the negative-bias generator, with the real sequencer inside.
// On every CLK edge the comparator compares TAP with INN against its trimmed trip point plus
// seeded noise, and a decision of 1 moves one charge packet q(VNEG) out of the rail (the packet of
// both pumps while BOOST is high). Between events the rail relaxes through the load, the divider
// and the clamp as one RC. Every figure comes from the block runs, through the PARAMS file.

`timescale 1ns / 1ps

module namib_model #(
    parameter string PARAMS = ""
) (
    input  logic       CLK,
    input  logic       EN,
    input  logic       SEL,
    input  logic       POR_OK,
    input  real        OFFSET,
    output real        VNEG,
    output real        RESIDUAL,
    output logic       CMP,
    output logic       CAL,
    output logic       DIV_ON,
    output logic       PUMP_EN,
    output logic       CLAMP,
    output logic       RDY,
    output logic       BOOST,
    output logic [4:0] TRIM,
    output logic [3:0] ARM
);

  localparam int MAX_POINTS = 32;

  // the sequencer, unchanged
  namib_ctrl ctrl (
      .CLK(CLK),
      .EN(EN),
      .SEL(SEL),
      .CMP(CMP),
      .POR_OK(POR_OK),
      .CAL(CAL),
      .DIV_ON(DIV_ON),
      .PUMP_EN(PUMP_EN),
      .CLAMP(CLAMP),
      .RDY(RDY),
      .BOOST(BOOST),
      .TRIM(TRIM),
      .ARM(ARM)
  );

  // parameter file
  string names[$];
  real values[$];

  function automatic real param(input string name);
    foreach (names[i]) if (names[i] == name) return values[i];
    $fatal(1, "namib_model: %s has no entry %s", PARAMS, name);
    return 0.0;
  endfunction

  task automatic read_params;
    int file;
    int count;
    int number;
    string line;
    string name;
    string extra;
    real value;
    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "namib_model: cannot read parameter file '%s'", PARAMS);
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      count = $sscanf(line, "%s", name);
      if (count < 1 || name.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s %g %s", name, value, extra);
      if (count != 2 || value != value)
        $fatal(1, "namib_model: %s line %0d is not 'name value': %s", PARAMS, number, line);
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(file);
  endtask

  real vdd, vref, div_k, div_res, clamp_res, rail_cap, load_res;
  real comp_trip16, comp_lsb, comp_cal_shift, comp_delay, comp_noise;
  int noise_seed;
  int pump_points;
  real pump_v[MAX_POINTS];
  real q_main[MAX_POINTS];
  real q_both[MAX_POINTS];

  // rail state
  real rail;
  realtime last_update;
  bit ready;

  initial begin
    read_params();
    vdd = param("vdd");
    vref = param("vref");
    div_k = param("div_k");
    div_res = param("div_res");
    clamp_res = param("clamp_res");
    rail_cap = param("rail_cap");
    load_res = param("load_res");
    comp_trip16 = param("comp_trip16");
    comp_lsb = param("comp_lsb");
    comp_cal_shift = param("comp_cal_shift");
    comp_delay = param("comp_delay");
    comp_noise = param("comp_noise");
    noise_seed = int'(param("noise_seed"));
    pump_points = int'(param("pump_points"));
    if (pump_points < 2 || pump_points > MAX_POINTS)
      $fatal(1, "namib_model: pump_points %0d out of range", pump_points);
    for (int i = 0; i < pump_points; i++) begin
      pump_v[i] = param($sformatf("pump_v_%0d", i));
      q_main[i] = param($sformatf("q_main_%0d", i));
      q_both[i] = param($sformatf("q_both_%0d", i));
      if (i > 0 && pump_v[i] >= pump_v[i-1])
        $fatal(1, "namib_model: pump_v must fall from entry to entry");
    end
    if (rail_cap <= 0 || load_res <= 0 || div_res <= 0 || clamp_res <= 0)
      $fatal(1, "namib_model: capacitance and resistances must be positive");
    if (comp_delay < 0 || comp_delay > 20e-9)
      $fatal(1, "namib_model: comp_delay %g s is outside 0 to 20 ns", comp_delay);
    rail = 0.0;
    last_update = 0;
    ready = 1;
  end

  // charge per transfer at the rail, linear between the pump-run levels, held beyond them
  function automatic real packet(input real level, input bit both);
    real fraction;
    if (level >= pump_v[0]) return both ? q_both[0] : q_main[0];
    for (int i = 1; i < pump_points; i++) begin
      if (level >= pump_v[i]) begin
        fraction = (level - pump_v[i-1]) / (pump_v[i] - pump_v[i-1]);
        if (both) return q_both[i-1] + fraction * (q_both[i] - q_both[i-1]);
        return q_main[i-1] + fraction * (q_main[i] - q_main[i-1]);
      end
    end
    return both ? q_both[pump_points-1] : q_main[pump_points-1];
  endfunction

  // rail relaxation since the last event
  // C dV/dt = (top - V)/R_div - V/R_load - (CLAMP ? V/R_clamp : 0), with top at VREF or VSS
  task automatic relax;
    real conductance, source, settled, seconds;
    conductance = 1.0 / load_res + 1.0 / div_res + (CLAMP ? 1.0 / clamp_res : 0.0);
    source = DIV_ON ? vref / div_res : 0.0;
    settled = source / conductance;
    seconds = ($realtime - last_update) * 1e-9;
    rail = settled + (rail - settled) * $exp(-seconds * conductance / rail_cap);
    last_update = $realtime;
  endtask

  // comparator: TAP = VNEG + k (top - VNEG) against INN at ground
  function automatic real trip_point();
    return comp_trip16 + OFFSET + ($itor(TRIM) - 16.0) * comp_lsb + (CAL ? comp_cal_shift : 0.0);
  endfunction

  real tap;
  real noise;
  bit decision;

  // A decision lands comp_delay after the edge, and a 1 swaps the plates once while the pump
  // runs. The delay is far shorter than half a clock period, so no edge is missed.
  initial CMP = 1'b0;

  always @(CLK) begin
    if (ready) begin
      relax();
      tap = rail + div_k * ((DIV_ON ? vref : 0.0) - rail);
      // seeded Gaussian noise, sized from a .noise run (an estimate)
      noise = comp_noise * $itor($dist_normal(noise_seed, 0, 1000000)) * 1e-6;
      decision = (tap + noise) > trip_point();
      #(comp_delay * 1e9);
      CMP = decision;
      if (CMP && PUMP_EN && EN) begin
        relax();
        rail = rail - packet(rail, BOOST) / rail_cap;
      end
    end
  end

  // rail between events, every 6.25 ns, for the spectrum
  always #6.25 if (ready) relax();

  assign VNEG = rail;
  assign RESIDUAL = comp_trip16 + OFFSET + ($itor(TRIM) - 16.0) * comp_lsb;

endmodule
