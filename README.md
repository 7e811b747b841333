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
 VDD ─►[nb_por]─ POR_OK        │                         │           ▼
 EN SEL CLK ─►[namib_ctrl]─► CAL DIV_ON PUMP_EN CLAMP TRIM ARM RDY   [nb_spdt] ANT RF1 RF2
```

## Results

Every figure below comes from the schematic (no layout is drawn yet) and names the run that made it.
Rows marked pending are listed, with their reasons, in signoff/pending.

| figure | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| mean rail (V) | -1.225 to -1.175 | -1.1999 | not run | not run | build/dev/trial_rail.sp, 1.5 us window, pending |
| start-up, EN to within 5 % (us) | 20 | 11.1 | not run | not run | same run, pending |
| ripple (mV p-p) | 10 | 7.1 | not run | not run | same run, pending |
| supply current (uA) | 40 | 24.7 | not run | not run | ivdd bench; the logic runs in Icarus and draws nothing here |
| IL at 1.9 GHz (dB) | 1.0 at slow | 0.73 | 0.80 (-40 C), 0.99 (85 C) | 0.75 (85 C) | switch bench |
| isolation at 1.9 GHz (dB) | 20 | 58.7 | 58.9 | 56.5 | switch bench |
| isolation at 0.9 GHz (dB) | 30, stretch | 65.0 | 65.1 | 62.8 | switch bench |
| H3 at +10 dBm, 0.9 GHz (dBc) | -50, stretch | -69.0 | -68.0 | -69.6 | h3 bench |
| RF stress, raw peak (V) | 1.98 | 1.83 | 1.66 | 2.00 | h3 bench, pending at fast |
| POR release on a 1 ms ramp (V) | 1.55 to 1.62 | 1.568 | 1.572 | 1.568 | blk_por in signoff/cases.toml |
| clamp to 1 mV (us) | 2 | 0.21 | 0.24 | 0.18 | blk_clamp in signoff/cases.toml |
| whole circuit, rail error (mV) | 25 | 3.1 | 116 | 2.1 | top bench, pending at slow |
| calibration before RDY (ns) | 0 or more | 893 | 1561 | 645 | top bench |
| plate edges with EN low | 0 | 1 | 2 | 1 | top bench, pending |
| rail while held off (mV) | 10 | 10.08 | 9.53 | 11.08 | top bench, pending |
| stress over 1 ns (V) | 1.98 | 1.80 | 1.62 | 1.9801 | top bench, pending at fast |
| both arms of a throw on (ns) | 0 | 0 | 0 | 1376 | top bench, pending at fast |

The top figures are from `signoff sim signoff/namib.toml top --corner tt|slow|fast` run before the
last CI run, on the same files.

The switch and h3 figures are from `signoff sim signoff/namib.toml switch|h3 --corner ...`; the
POR and clamp figures from `signoff run signoff/cases.toml`.


## Set-up

```
make            # compiles the logic for d_cosim and compares the locked limits
make test       # own tests, signoff run on every configuration, open items
```

`.ci/run` installs what is missing and calls `make test`. The PDK is expected under PDK_ROOT
(default /opt/pdk) and ngspice 45, Icarus Verilog 13 and signoff on PATH.

`make sim` runs the top bench at the typical corner and prints its figures.

## Tools

| tool | use |
|---|---|
| ngspice 45 with d_cosim | every bench, the logic co-simulated |
| Icarus Verilog 13 | the logic, compiled for d_cosim |
| signoff | the project's sign-off; only SIGNOFF PASS, its last line, is signed off |
| tclsh with tcllib | measurement scripts and their tests |
| SKY130 (sky130A under PDK_ROOT) | sky130_fd_pr devices and the sky130_fd_sc_hd cells' SPICE |

## CPU time

Each bench run is one ngspice process on one thread. The times below are the wall time of each run
folder at tt in the last `make test`, on an otherwise idle 8-core machine.

| bench | simulated | time at tt |
|---|---|---|
| top | 54.5 us, both cases | 984 s |
| ivdd | 26 us | 531 s |
| h3 | 8.9 ns at 0.9 GHz | 4 s |
| switch | operating point and AC | about 1 s a temperature |
| rail | 34 us in two runs | stopped at its one-minute time-out |

The last `make test` on a clean clone with an empty HOME took 21 minutes of wall time and ended with
SIGNOFF OPEN for namib (every failing row listed), SIGNOFF PASS for cases and "25 passed, 0 failed".

The rail bench needs about 10 to 15 minutes a run and its rows ask for 21 runs, so its time-out is
set to one minute and its rows are pending (signoff/pending). With it, CI would take over an hour.

