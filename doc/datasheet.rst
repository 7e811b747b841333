Namib-Bias datasheet
====================

Design
------

Namib-Bias is a self-calibrating -1.20 V negative-bias generator on SKY130 together with the SPDT
receive-diversity antenna switch that it biases. It runs from one 1.62 to 1.98 V supply and needs
no second supply, no charge-pump capacitor off chip and no body supply for the switch.

The switch uses diode body biasing. Every device of the four-high series and shunt stacks is an
nfet_01v8 in its own p-well over deep n-well. A p-well to n+ diode from the body to the gate takes
the place of the usual body resistor and body supply. When the gate is driven to VNEG the diode
pulls the body down with it, so the off stack is held deep in cut-off and its junctions stay
reverse biased under a large RF swing. When the gate is driven on, the diode opens and a small body
switch ties the well to the source.

The generator is a clocked bang-bang loop. A 2:1 res_high_po divider between VREF (0.6 V) and the
rail puts its tap at ground when VNEG is exactly -1.20 V. A PMOS-input StrongARM comparator looks
at the tap on every CLK edge (40 M decisions/s at 20 MHz), and each decision that finds the rail
too high swaps the plates of a cross-coupled charge pump once. The rail is held on a 150 pF
reservoir. Because the loop only ever adds charge, it has no linear stability to lose, and the
ripple is set by the charge of one transfer.

The comparator offset is trimmed at every enable. The logic grounds both comparator inputs behind
their own source impedances, runs a rounded 5-bit successive-approximation search for the trim
code, and only then releases the pump. A second pump helps during the start-up ramp and stops when
the rail is declared good.

Block diagram
-------------

::

    VREF ─[leg switch]─[nb_div R : 2R]─┬─ VNEG ──┬──────────┬───────────┐
                              TAP │    │         │          │           │
      INN replica ──►[nb_comp, 5-bit trim]   [nb_cres]  [nb_clamp]  5 x [nb_ls] ◄── nb_von
                              CMP │    │                    ▲           │
    CLK ─►[nb_nov: strobe, toggle, plate drivers]─ B1 B2 ─►[nb_pump]    │    G_S1 G_H1 G_S2 G_H2
                                  │              └ B3 B4 ─►[nb_pump] (start-up only)
    VDD ─►[nb_por]─ POR_OK        │                                     ▼
    EN SEL CLK ─►[namib_ctrl]─► CAL DIV_ON PUMP_EN CLAMP BOOST TRIM ARM RDY   [nb_spdt] ANT RF1 RF2

The pump, comparator, level shifter and plate driver (nb_nov) are drawn in Magic from the kit's
device generators. The switch, divider, reservoir, clamp, power-on reset and on-level stay
schematic, with estimated wire loads.

.. figure:: plot_core.png

   The drawn core cells, each scaled to its own tile (not to a common scale). Rendered from the
   GDS of ``make layout`` by ``make plots``, composed by ``make datasheet``.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 10 18 52

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, 0 V
     - The only supply.
   * - CLK
     - input
     - 0 / VDD, 20 MHz
     - Comparator strobe on both edges, pump and logic clock.
   * - VREF
     - input
     - 0.6 V
     - Reference for the divider. It draws current only while the loop regulates.
   * - EN
     - input
     - 0 / VDD
     - High enables the IP. Low stops the pump, clamps VNEG to ground, resets the logic and turns
       every arm off.
   * - SEL
     - input
     - 0 / VDD
     - 0 connects ANT to RF1, 1 connects ANT to RF2.
   * - VNEG
     - output
     - -1.20 V
     - Regulated gate-off rail, rated for a 5 uA external load.
   * - RDY
     - output
     - 0 / VDD
     - Rail good. It rises only after calibration has finished.
   * - G_S1, G_H1, G_S2, G_H2
     - output
     - VNEG or VON
     - Gate drives of the series and shunt arms of each throw, brought out for observation.
   * - ANT, RF1, RF2
     - RF
     - 0 V DC
     - 50 ohm ports. Each has a DC path to VSS through the arms' drain-source resistors.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply VDD (V)
     - 1.62
     - 1.80
     - 1.98
   * - Temperature (C)
     - -40
     - 27
     - 85
   * - CLK frequency (MHz)
     -
     - 20
     -
   * - VREF (V), through 1 kohm or less
     -
     - 0.600
     -
   * - Load on VNEG (uA)
     -
     - 5
     -
   * - RF source and load impedance (ohm)
     -
     - 50
     -

The corners used for every result are typical (tt, 1.80 V, 27 C), slow (ss, 1.62 V, -40 C, high
resistor and capacitor values) and fast (ff, 1.98 V, 85 C, low resistor and capacitor values). In
the testbenches CLK, EN and SEL are driven through 50 ohm with 1 ns edges, VREF through 1 kohm and
the supply through 1 ohm.

Operation
---------

Enable and calibration. The power-on reset compares 5/13 of VDD with VREF, so it holds the logic
in reset until VDD has passed about 1.57 V and for about 1 us after that, whether EN is low or tied
high. VREF must therefore be present before the IP can start. Once EN and POR_OK are both high, the logic holds
the rail at ground for 2 us (40 CLK cycles) with every arm off. It then searches for the trim code
with the divider's top grounded and VNEG clamped, so both comparator inputs see ground exactly as
they will in regulation. The search takes 5 bits of 4 cycles, each bit decided by a majority of 3
decisions, and rounds on its last step.

Start-up. At the end of the search the divider is connected to VREF, the clamp opens and both pumps
start. The off gates of the switch ride down with VNEG. In the typical corner the rail is within 5 %
of -1.20 V about 7 us after EN, and at the slow corner about 10 us after EN.

RDY. RDY rises at the first skipped decision after the loop has run four cycles, stays high until
the next reset, and stops the start-up pump. It never rises before calibration is done.

Throw selection. SEL is synchronised to CLK. On a change all four arms are turned off at once and
the new throw's series and shunt arms are turned on 1 us (20 CLK cycles) later, so the two arms of
a throw are never on together. An arm that turns off in regulation dumps its gate charge into VNEG,
which dips by about 0.1 V and recovers within about 1 us. The throw follows SEL from the end of the
hold, while VNEG is still clamped.

Disable. When EN falls, the plate drivers stop within 10 ns, directly from EN, and all four
plates rest at VSS, so a later supply fall cannot kick the flying caps below ground. The logic is
reset asynchronously. The divider is disconnected from VREF, the clamp pulls VNEG to ground in
about 0.25 us, and every arm is turned off. A new EN rise repeats the whole sequence, including
the calibration.

Results
-------

Every row of the specification, as locked for sign-off, with its figure at each corner. A range
covers the nominal run and six fixed-seed mismatch samples. The netlist column says what was
simulated. "Core partly extracted" means nb_ls and nb_pump from their extracted layouts and every
other block, nb_nov and nb_comp included, from its schematic with wire loads. sign-off's own table
labels these rows "schematic", because the netlist is not wholly extracted.

Every ngspice run of the IP must restore the kit well diodes' series resistance as benches/diodes_*.inc
does. With the library's value a floating well drifts by microamperes, and the rail and switch results
are meaningless (doc/notes/kit_diodes.rst).

The run for every figure below is the clean-clone CI of commit fda8f31 (``make test``,
configuration signoff/namib.toml, the bench named in the row).

.. csv-table:: Specification rows
   :header: "Row", "Limit", "tt", "slow", "fast", "Netlist", "Bench", "Status"
   :widths: 24 12 12 12 12 12 8 8

   "Mean rail after trim (V), over mismatch", "-1.225 to -1.175", "-1.2098 (-1.2141 to -1.2098)", "-1.2082 (-1.2107 to -1.2072)", "-1.2162 (-1.2162 to -1.2146)", "core partly extracted", "rail", "met, see note 1"
   "Rail error at mid trim code (mV), printed only", "none", "12.22 (4.37 to 30.33)", "7.35 (0.84 to 22.53)", "16.27 (7.79 to 37.81)", "core partly extracted", "rail", "printed"
   "Start-up, EN to within 5 % with calibration done (us)", "20", "7.16 (7.11 to 7.23)", "10.03 (9.91 to 10.76)", "5.96 (5.96 to 5.98)", "core partly extracted", "rail", "met"
   "Ripple at 5 uA (mV p-p)", "10", "5.21 (4.85 to 6.71)", "4.16 (3.87 to 5.05)", "5.52 (5.35 to 6.43)", "core partly extracted", "rail", "met on the nominal runs, see note 1"
   "Pump spur at ANT into 50 ohm (dBm)", "-90", "-114.5", "-120.4", "-110.9", "model", "model", "met"
   "Insertion loss at 1.9 GHz (dB)", "1.0 at slow", "0.60, not judged", "0.61 (-40 C), 0.80 (85 C)", "0.65, not judged", "schematic", "switch", "met"
   "Isolation at 1.9 GHz (dB)", "20", "44.6", "43.8 (-40 C), 41.8 (85 C)", "43.9", "schematic", "switch", "met"
   "Supply current in regulation with 5 uA load (uA)", "40 at tt", "31.7 (29.6 analog, 2.2 logic)", "not judged", "not judged", "core partly extracted, logic on cells", "ivdd", "**unmet** on the drawn core, 61.4 to 68.1 uA with all four drawn cells extracted (development runs, signoff/pending); 31.7 uA with nb_nov and nb_comp as schematics, see note 2"
   "H3 at +10 dBm, 0.9 GHz (dBc), stretch", "-50", "-81.2", "-79.3", "-81.4", "schematic", "h3", "met"
   "Isolation at 0.9 GHz (dB), stretch", "30", "51.0", "50.2 (-40 C), 48.2 (85 C)", "50.3", "schematic", "switch", "met"
   "Calibration done before RDY (ns)", "0 or more", "396", "518", "298", "core partly extracted", "top", "met"
   "Plate edges with EN low (count)", "0", "0", "0", "0", "core partly extracted", "top", "met"
   "Rail while held off (mV)", "10", "11.32", "13.70", "8.99", "core partly extracted", "top", "**unmet** at tt and slow, see note 3"
   "Stress on the switch devices and the supply, 1 ns or longer (V)", "1.98", "1.80", "1.62", "1.98", "core partly extracted", "top", "met on the switch; nb_comp (2.018 V, extracted) and nb_nov (2.112 V, schematic) exceed 1.98 V at fast, **unmet** (signoff/pending)"
   "RF stress on any 1.8 V device, raw peak (V)", "1.98", "1.814", "1.661", "1.911", "schematic", "h3", "met"
   "Both arms of a throw on (ns)", "0", "0", "0", "0", "core partly extracted", "top", "met"
   "Whole circuit, rail error, typical corner (mV)", "25", "9.7", "not judged", "not judged", "core partly extracted", "top", "met"
   "Whole circuit, rail error, every corner (mV)", "25", "9.7", "7.4", "16.5", "core partly extracted", "top", "met"
   "Model start-up against transistors (%)", "10", "1.79", "2.29", "0.48", "model and whole circuit", "model", "met"
   "Logic self-checking bench (failures)", "0", "0", "not run", "not run", "logic (Icarus)", "logic", "met"
   "Unknown outputs after reset (count)", "0", "0", "not run", "not run", "logic (Icarus)", "logic", "met"
   "Flow routing violations (count)", "0", "0", "not run", "not run", "flow", "flow", "met"
   "Flow antenna violations (count)", "0", "0", "not run", "not run", "flow", "flow", "met"
   "Worst setup slack, slow and fast, 5 % derate (ns)", "0 or more", "20.97", "not run", "not run", "flow", "flow", "met"
   "Worst hold slack, slow and fast, 5 % derate (ns)", "0 or more", "0.109", "not run", "not run", "flow", "flow", "met"
   "Derate applied early and late (%)", "5 or more", "5", "not run", "not run", "flow", "flow", "met"

The flow rows are printed under tt, but the flow script times its own slow (ss, 1.60 V, -40 C) and
fast (ff, 1.95 V, 100 C) Liberty corners and reports the worst of the two.

Notes on the table:

1. The specification holds the mean rail and the ripple on the extracted core. In this run nb_nov
   and nb_comp were simulated from their schematics. A development rail run at slow with all four
   drawn cells extracted met its rows (mean -1.2041 V, ripple 4.92 mV, start-up 10.47 us), but with
   both cells extracted the supply current misses its row (status in the table), because the
   drawn comparator charges its wiring on every decision (doc/notes/simulation_cost.rst). The rows
   on the fully extracted core are therefore open.
2. The figure is the sum of two runs at tt in the ivdd bench: the analog IP with the logic
   co-simulated in Icarus (29.6 uA), and the routed, clock-gated logic alone on the kit's
   transistor-level cells in settled regulation with CMP changing after every clock edge (2.2 uA).
   The closed loop with the cells in place of the co-simulated logic (``make ivdd-cells``, about
   40 minutes) is not part of CI, and its last development run showed RDY rising early on cells
   (signoff/pending, ivdd_closed_loop).
3. On a supply ramp VNEG rises by up to 13.7 mV before the thick-oxide clamp conducts,
   because the deep n-wells under the VNEG p-wells couple the ramp into the rail. A supply fall
   with EN low no longer pulls VNEG down, since the plates now rest at VSS.

The drawn cells are also judged alone, extracted, in their own configurations of the same CI run.

.. csv-table:: Drawn cells, extracted
   :header: "Cell", "Figure", "Limit", "tt", "slow", "fast", "Status"
   :widths: 12 36 10 10 10 10 12

   "nb_ls", "Level-shifter delay (ns)", "50", "7.43", "7.53", "7.21", "met"
   "nb_pump", "Pump k at -1.14 V (uA/V)", "30 at slow", "not judged", "32.8", "not judged", "met"
   "nb_nov", "Last plate edge after EN falls (ns)", "10", "2.73", "4.08", "2.13", "met"
   "nb_nov", "Plate swap after the clock edge, decision at half the strobe (ns)", "25", "11.5", "19.4", "9.1", "met"
   "nb_comp", "Trim LSB (mV)", "2.0", "1.30", "0.94", "1.66", "met"
   "nb_comp", "Trim LSB, budget (mV)", "1.5", "1.30", "0.94", "1.66", "**unmet** at fast"
   "nb_comp", "Mean offset at code 16, 40 samples (mV)", "within 1", "-1.29", "not judged", "not judged", "**unmet**"
   "nb_comp", "Offset sigma at code 16, 40 samples (mV)", "5", "5.40", "not judged", "not judged", "**unmet**"
   "nb_comp", "Decision at 0.5 mV, fraction of the strobe", "0.5 at slow", "not judged", "0.98", "not judged", "**unmet**"
   "nb_comp", "Supply current at 40 M decisions/s (uA)", "5 at tt", "28.7", "not judged", "not judged", "**unmet**"

Waveforms
---------

The plots below come from a ``make datasheet`` run committed with 60e5ece, before the divider's bottom
capacitor grew to 1.07 pF and the logic's clock was gated (19080fe). They were not made again, so
the rail plot shows the slower settling after RDY that the table's run no longer has.

.. figure:: plot_rail.png

   VNEG against time from EN at the typical corner with the 5 uA load, and a 2 us ripple window
   (shaded above, 13.5 to 15.5 us after EN) at full scale below. Bench benches/plot_rail.sp, which is
   the rail bench's stimulus with the trim left alone, run by ``make datasheet`` with ``signoff sim``
   at tt in the configuration datasheet (namib.toml's netlists: nb_ls and nb_pump extracted, every
   other block schematic). Its figures are mean -1.2097 V, ripple 6.91 mV and start-up 7.16 us.
   The CI rail bench measures its window from 2.95 us after RDY, so its figures differ slightly.

.. figure:: plot_switch.png

   Insertion loss and isolation from ANT, against frequency, for both throws. Bench
   benches/plot_switch.sp (the switch bench swept from 0.5 to 3 GHz in 50 MHz steps), run by
   ``make datasheet`` at tt (27 C) and slow (-40 C and 85 C) in the configuration datasheet,
   schematic switch. The two throws agree to within 0.001 dB, so their traces overlap. The
   figures at 1.9 GHz equal those of the CI switch runs.

.. figure:: plot_spur.png

   Spectrum of the pump's ripple at ANT into 50 ohm at the typical corner. The model
   (rtl/namib_model.sv) runs 2 ms of regulation with parameters from block runs at tt, and each line
   of the rail's spectrum is multiplied by the coupling from VNEG to ANT of the switch's AC run.
   Bench benches/model.tcl, run by ``make datasheet`` with ``signoff sim`` at tt in signoff/namib.toml.
   The worst line is -115.3 dBm at 14.2 MHz.
