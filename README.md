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

## Results

@RESULTS@

## Set-up

```
make            # logic for d_cosim, the drawn core into build/layout, the locked limits compared
make test       # own tests, signoff run on every configuration, open items
make plots      # doc/layout_*.png from the drawn core
make diodes     # benches/diodes_*.inc, the kit diodes' series resistance restored
```

`.ci/run` installs what is missing and calls `make test`. The PDK is expected under PDK_ROOT
(default /opt/pdk) and ngspice 45, Icarus Verilog 13, Magic, netgen, KLayout and signoff on PATH.

`make sim` runs the top bench at the typical corner and prints its figures.

## Configurations

| configuration | kind | what it judges |
|---|---|---|
| signoff/namib.toml | models | every locked row, on the whole circuit with the drawn cells extracted (nb_comp as schematic, see signoff/pending) |
| signoff/cases.toml | models | own rows for cases of the design review, on single blocks' schematics, and the planted circuit fault |
| signoff/blocks.toml | models | the remaining block benches, main figures printed |
| signoff/nb_ls.toml, nb_pump.toml, nb_nov.toml, nb_comp.toml | analog | each drawn cell: DRC, LVS, extraction and one row on the cell alone; nb_ls carries the planted layout fault |

## Tools

| tool | use |
|---|---|
| ngspice 45 with d_cosim | every bench, the logic co-simulated |
| Icarus Verilog 13 | the logic, compiled for d_cosim |
| Magic | the drawn core (layout/core.tcl), and signoff's extraction |
| netgen, KLayout | used by signoff for LVS and DRC; KLayout also renders the layout plots |
| signoff | the project's sign-off; only SIGNOFF PASS, its last line, is signed off |
| tclsh with tcllib | measurement scripts and their tests |
| SKY130 (sky130A under PDK_ROOT) | sky130_fd_pr devices, Magic's device generators and the sky130_fd_sc_hd cells' SPICE |

## CPU time

@CPU@
