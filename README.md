# Namib-Bias

Namib-Bias is analog and RF IP on SKY130: a self-calibrating -1.20 V negative-bias generator and the
SPDT receive-diversity antenna switch that it biases, from one 1.62 to 1.98 V supply. The switch
uses diode body biasing: each stacked nfet_01v8 sits in its own p-well over deep n-well, with a
p-well to n+ diode from body to gate in place of a body resistor and a body supply. The generator
is a clocked bang-bang loop. A StrongARM comparator checks the tap of a 2:1 divider between VREF
and the rail on every clock edge, and each decision that finds the rail too high swaps the plates
of a cross-coupled charge pump once. The comparator's offset is trimmed at start-up by a rounded
5-bit search with both inputs at ground.

## Block diagram

```
 VREF ─[leg switch]─[nb_div R : 2R]─┬─ VNEG ──┬──────────┬───────────┐
                           TAP │    │         │          │           │
   INN replica ──►[nb_comp, 5-bit trim]   [nb_cres]  [nb_clamp]  5 x [nb_ls] ◄── nb_von
                           CMP │    │                    ▲           │
 CLK ─►[nb_nov: strobe, toggle, plate drivers]─ B1 B2 ─►[nb_pump]    │    G_S1 G_H1 G_S2 G_H2
                               │              └ B3 B4 ─►[nb_pump] (start-up only)
 VDD ─►[nb_por]─ POR_OK        │                                     ▼
 EN SEL CLK ─►[namib_ctrl]─► CAL DIV_ON PUMP_EN CLAMP BOOST TRIM ARM RDY   [nb_spdt] ANT RF1 RF2
```

A second nb_pump, driven by B3 and B4, swaps with the main pump from the end of calibration until
RDY (BOOST), which halves the start-up ramp. It stays still in regulation, so the ripple is set by
the main pump alone.

The pump, the comparator, the level shifter and nb_nov are drawn in Magic Tcl from the kit's device
generators (layout/, plots in doc/layout_*.png made by `make plots`). The switch, divider, reservoir,
clamp, POR and on-level stay schematic.

The real-number model (rtl/namib_model.sv) wraps the real namib_ctrl in the generator's equations,
with its parameters taken from block runs at each corner by benches/model.tcl, and carries the 2 ms
rail spectrum for the spur at ANT. The logic has a self-checking Icarus testbench around the model
(benches/logic_tb.sv) and a reset test, and goes through the stock OpenROAD flow on sky130_fd_sc_hd
(flow/). The datasheet is doc/datasheet.rst, and the design review is doc/design_review.rst.

## Results

The table comes from the last `make test` on a clean clone (signoff/namib.toml, commit fda8f31).
The whole-circuit figures were simulated with nb_ls and nb_pump extracted from their layouts and
every other block as its schematic with wire loads. nb_nov and nb_comp are drawn too, but the rows
simulate their schematics (see signoff/pending, namib_schematic_cells). The rail figures span the
nominal run and six fixed-seed mismatch samples at each corner; signoff judges the mean rail over
all seven and the other rail rows on the nominal run. The model, logic and flow figures come from
command benches in the same run. Rows that are not met stand in signoff/pending with their reasons.

| figure | limit | tt | slow | fast | netlist |
|---|---|---|---|---|---|
| mean rail after trim (V), 7 runs a corner | -1.225 to -1.175 | -1.2141 to -1.2098 | -1.2107 to -1.2072 | -1.2162 to -1.2146 | nb_ls, nb_pump extracted |
| pre-trim rail error (mV), printed only | none | 4.4 to 30.3 | 0.8 to 22.5 | 7.8 to 37.8 | nb_ls, nb_pump extracted |
| start-up, EN to within 5 % with calibration done (us) | 20 | 7.16 (7.11 to 7.23) | 10.03 (9.91 to 10.76) | 5.96 (5.96 to 5.98) | nb_ls, nb_pump extracted |
| ripple at 5 uA (mV p-p), nominal (samples) | 10 | 5.21 (4.85 to 6.71) | 4.16 (3.87 to 5.05) | 5.52 (5.35 to 6.43) | nb_ls, nb_pump extracted |
| pump spur at ANT into 50 ohm (dBm) | -90 | -114.5 | -120.4 | -110.9 | model |
| model start-up against transistors (%) | 10 | 1.79 | 2.29 | 0.48 | model and whole circuit |
| supply current in regulation (uA) | 40 | 31.7 (29.6 analog, 2.2 logic) | - | - | **unmet** on the drawn core, 61.4 to 68.1 uA with all four drawn cells extracted (development runs, signoff/pending); 31.7 uA with nb_nov and nb_comp as schematics, nb_ls and nb_pump extracted, logic alone on sc_hd transistors |
| IL at 1.9 GHz (dB) | 1.0 at slow | 0.60 | 0.61 (-40 C), 0.80 (85 C) | 0.65 | schematic |
| isolation at 1.9 GHz (dB) | 20 | 44.6 | 43.8 (-40 C), 41.8 (85 C) | 43.9 | schematic |
| isolation at 0.9 GHz (dB), stretch | 30 | 51.0 | 50.2 | 50.3 | schematic |
| H3 at +10 dBm, 0.9 GHz (dBc), stretch | -50 | -81.2 | -79.3 | -81.4 | schematic |
| RF stress, raw peak (V) | 1.98 | 1.814 | 1.661 | 1.911 | schematic |
| whole circuit, rail error (mV) | 25 | 9.7 | 7.4 | 16.5 | nb_ls, nb_pump extracted |
| calibration before RDY (ns) | 0 or more | 396 | 518 | 298 | nb_ls, nb_pump extracted |
| plate edges with EN low | 0 | 0 | 0 | 0 | nb_ls, nb_pump extracted |
| rail while held off (mV) | 10 | 11.32 | 13.70 | 8.99 | nb_ls, nb_pump extracted; pending |
| stress on the switch devices and the supply, 1 ns or longer (V) | 1.98 | 1.80 | 1.62 | 1.98 | nb_ls, nb_pump extracted; met on the switch; nb_comp (2.018 V, extracted) and nb_nov (2.112 V, schematic) exceed 1.98 V at fast, **unmet** (signoff/pending) |
| both arms of a throw on (ns) | 0 | 0 | 0 | 0 | nb_ls, nb_pump extracted |
| logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 | - | - | Icarus, logic inside the model |
| flow: routing and antenna violations | 0, 0 | 0, 0 | - | - | OpenROAD, sky130_fd_sc_hd |
| flow: worst setup and hold slack over slow and fast, 5 % derate (ns) | 0 or more | 20.97, 0.109 | - | - | OpenROAD, sky130_fd_sc_hd |

The supply-current row counts the logic: benches/ivdd.tcl adds the routed, clock-gated logic alone on
the kit's cells in settled regulation (about 1.4 uA) to the analog IP's current with the logic in
Icarus. The closed loop with the cells in place of the co-simulated logic (`make ivdd-cells`) runs
outside CI and has an open finding (signoff/pending, ivdd_closed_loop).

The drawn cells' own rows come from their configurations in the same run, all extracted: nb_ls delay
7.2 to 7.5 ns (limit 50 ns), nb_pump k at slow 32.8 uA/V (at least 30), nb_nov last plate edge after
EN falls 2.1 to 4.1 ns (limit 10 ns), nb_nov plate swap for a decision at half the strobe 11.5, 19.4
and 9.1 ns after the clock edge at tt, slow and fast (limit 25 ns), nb_comp LSB
1.30, 0.94 and 1.66 mV at tt, slow and fast (2.0 mV met; the 1.5 mV budget missed at fast). The
drawn nb_comp misses its offset, delay, stress and current rows, which stand in signoff/pending.
The datasheet (doc/datasheet.rst) gives the same figures with the runs that made them.

## Set-up

```
make            # logic for d_cosim, the drawn core into build/layout, its folded netlists, the locked limits compared
make test       # own tests, signoff run on every configuration, open items
make plots      # doc/layout_*.png from the drawn core
make datasheet  # doc/plot_*.png for doc/datasheet.rst, from runs at tt and slow
make ivdd-cells # supply current with the routed logic on the kit's cells, about an hour at tt
make diodes     # benches/diodes_*.inc, the kit diodes' series resistance restored
```

Every ngspice run of the IP must restore the kit well diodes' series resistance as benches/diodes_*.inc
does. With the library's value a floating well drifts by microamperes, and the rail and switch results
are meaningless (doc/notes/kit_diodes.rst).

`.ci/run` installs what is missing and calls `make test`. The PDK is expected under PDK_ROOT
(default /opt/pdk), OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow), and ngspice 45,
Icarus Verilog 13, Yosys, OpenROAD, Magic, netgen, KLayout and signoff on PATH.

`make sim` runs the top bench at the typical corner and prints its figures.

## Configurations

| configuration | kind | what it judges |
|---|---|---|
| signoff/namib.toml | models | every locked row: the whole circuit with nb_ls and nb_pump extracted (nb_nov and nb_comp as schematics, see signoff/pending), the model bench, the logic's testbench and the flow as command benches, and the planted model and logic faults |
| signoff/cases.toml | models | own rows for cases of the design review, on single blocks' schematics, and the planted circuit fault |
| signoff/blocks.toml | models | the remaining block benches, main figures printed |
| signoff/nb_ls.toml, nb_pump.toml, nb_nov.toml, nb_comp.toml | analog | each drawn cell: DRC, LVS, extraction and one row on the cell alone; nb_ls carries the planted layout fault |

## Tools

| tool | use |
|---|---|
| ngspice 45 with d_cosim | every bench, the logic co-simulated |
| Icarus Verilog 13 | the logic, compiled for d_cosim; the real-number model (rtl/namib_model.sv) and the logic's testbench |
| Yosys, OpenROAD (OpenROAD-flow-scripts, sky130hd) | the logic through the stock flow (flow/run.tcl), slow and fast corners with a 5 % derate; the routed netlist runs on the cells' transistors in the ivdd bench. The flow's `make lvs` fails as installed and is not used, so the flow's LVS is not claimed |
| Magic | the drawn core (layout/core.tcl), and signoff's extraction |
| netgen, KLayout | used by signoff for LVS and DRC; KLayout also renders the layout plots |
| signoff | the project's sign-off; only SIGNOFF PASS, its last line, is signed off |
| tclsh with tcllib | measurement scripts and their tests, and tools/merge_fingers.tcl, which folds the parallel fingers of each extracted cell into one kit device for the whole-circuit rows (doc/notes/simulation_cost.rst) |
| SKY130 (sky130A under PDK_ROOT) | sky130_fd_pr devices, Magic's device generators and the sky130_fd_sc_hd cells' SPICE |

## CPU time

Each bench run is one ngspice process on one thread, and signoff runs at most eight at a time. The
times below are the wall time of the runs in the last `make test`, on an 8-core machine where the
other configurations ran alongside.

| bench | simulated | wall time a run |
|---|---|---|
| top | two decks side by side, 31.5 and 29.5 us, two start-ups each | about 15 minutes |
| rail | to 5.6 us after RDY (12.9 to 17.3 us), 21 runs | about 7 to 10 minutes |
| model | block runs, the whole circuit's start-up to 1.5 us after the band, 2 ms of the model in Icarus | about 5 to 8 minutes |
| ivdd | analog to 3.5 us after RDY at tt, beside the flow and 6 us of the logic alone on cells | about 8 minutes |
| flow | the stock OpenROAD flow on two threads, then the slack at each corner | about 1.5 minutes |
| logic | Icarus, testbench and reset test | under 1 second |
| h3, switch | transient at 0.9 GHz, operating point and AC | seconds |
| ivdd_cells (make ivdd-cells, not in CI) | to 3.5 us after RDY, tt, routed logic on the kit's cells in the loop | about 40 minutes |

signoff runs the mismatch samples and the rail, model, switch and ivdd runs before the top runs, so
the top bench starts about 42 minutes into the run, and the model fault then reruns the model bench
at three corners for about 10 minutes at the end.

The last `make test` on a clean clone of fda8f31 with an empty HOME took 76 minutes (22:37:56 to
23:53:38 on the clock) and about 508 CPU-minutes on 8 cores (from /proc/stat, nothing else running),
and ended with "144 passed, 0 failed": SIGNOFF PASS for blocks, nb_ls, nb_nov and nb_pump, and
SIGNOFF OPEN for cases, namib and nb_comp with every failing row listed in signoff/pending. That is
over the 60-minute limit (listed as ci_time) and far over the 30-minute aim. A machine with fewer
cores takes about 508 CPU-minutes divided by its cores, or longer.
