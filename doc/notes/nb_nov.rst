nb_nov
======

nb_nov makes the comparator strobe from both CLK edges, holds the toggle flop that decides the plate
state, and drives the plates of the main pump (B1, B2) and of the boost pump (B3, B4).

The strobe is the XOR of the clock and a delayed copy of it. The delay is a 520 um line of 0.35 um
res_high_po with its own parasitic capacitance, read at its far end by a current-starved inverter.
The inverted strobe comes out of an AOI22 and a 2 um / 1 um inverter drives the STROBE port.

The line has a tap 40 % of the way along (rt). A second starved receiver reads the tap and a second
AOI22 makes the flop clock fc, a pulse from each clock edge until the tap follows. The toggle flop
is a static master-slave flop that loads on the falling edge of fc, which comes about 70 % of the
way through the strobe: after the comparator has decided (it must decide within half the strobe)
and before the strobe ends. The plates therefore no longer wait for the end of the strobe, and
the strobe keeps its own width for the comparator. Its D input is Q when T = CMP & PUMP_EN & EN is
low and Q-bar when T is high, so EN stops the pump at the next flop clock without any extra edge.
CMP can change as late as half the strobe, so the NAND3 that makes T is three times the minimum
width and its inverter twice, to get T across to the flop's row in time.

EN low also holds the flop at Q = 0 through two of its gates (a NAND in the master, a NOR in the
slave), so with EN low B1 sits low, and B2 sits low too because its input is a NOR with the pump
enable (see Plates parked at VDD below). If EN falls while Q is high, the plates make one swap
about 3 ns later and then stay put.

Each plate driver has separate P and N gate drives. A NAND drives the P gate and a NOR drives the N
gate, and each of them waits for the other output device to turn off, so the output stage never
conducts through both devices. B1 follows Q and B2 follows Q-bar.

The boost plates come from a latch on Q that is transparent while BOOST and EN are both high. B3
then follows B1 and B4 follows B2, about 0.2 ns later at tt. When BOOST falls the latch closes and
B3/B4 stay where they are, whatever the phase. EN low clears the latch to the same state as the flop.
The B3/B4 drivers are copies of the B1/B2 drivers, since the boost pump is the same nb_pump with the
same 1 pF flying caps.

Ports
-----

========= ====== ==================================================
Port      Dir    Function
========= ====== ==================================================
VDD       supply 1.62 to 1.98 V
VSS       supply ground
CLK       in     20 MHz clock
CMP       in     comparator decision, 1 = one transfer
PUMP_EN   in     pump enable from the controller
EN        in     block enable, low = plates parked (B1 low, B2 high)
BOOST     in     runs B3/B4 with B1/B2, from loop closure until RDY
STROBE    out    comparator evaluate pulse, one per CLK edge
B1, B2    out    main pump plates in antiphase
B3, B4    out    boost pump plates, in phase with B1, B2 while BOOST is high
========= ====== ==================================================

Results
-------

Figures come from blk_nov (``signoff sim signoff/cases.toml blk_nov --corner C``, schematic), with
40 fF on STROBE and 1 pF from each plate to ground. CMP is high for 1 us, low for 1 us and high
again. BOOST comes through a sky130_fd_sc_hd__buf_1, is high from 0.55 to 0.813 us (it falls
between two plate edges) and again from 2.2 us. EN falls at 2.638 us through 50 ohm with a 1 ns
edge, 2.9 ns after a clock edge and with Q high.

================================ ======= ======= =======
Figure                           tt      slow    fast
================================ ======= ======= =======
strobe width, CLK rising (ns)    5.72    8.94    3.94
strobe width, CLK falling (ns)   5.28    7.49    4.15
plate swap after CLK (ns)        5.08    8.58    3.58
plate skew B1 to B2 (ps)         14/-171 -343/95 65/-173
B3 after B1 (ps)                 155     373     84
B3 to B4 skew (ps)               -97     237     -133
B1/B2 and B3/B4 edges, BOOST on  20/20   20/20   20/20
B3/B4 edges after BOOST falls    0       0       0
last plate edge after EN (ns)    1.63    2.18    0.88
plate edges from 10 ns after EN  0       0       0
idle supply current (uA)         6.10    5.17    9.42
stress, 1 ns (V)                 1.810   1.636   2.112
================================ ======= ======= =======

The idle current is what nb_nov draws with CMP and BOOST low, so it is strobe and clocks only. The
stress figure is the largest voltage between two terminals of any one device that lasts 1 ns,
from tools/stress.tcl on one column a device that the bench writes (stress_nov.txt).

blk_nov_power repeats the first 3 us of the top testbench on nb_nov alone: the supply ramps from 0 to
VDD in 2 us, the clock runs, EN is low and CMP, PUMP_EN and BOOST come from sc_hd buffers held low.
It counts plate edges as the top testbench does (a plate is high above half the supply of the moment,
counted only while VDD is above 1.2 V). It gives 0 edges at tt, slow and fast.

Layout
------

The cell is drawn by layout/nb_nov.tcl from the kit's device generators and flattened into one
cell of 7311 um2. The transistors stand in four strips: the clock input, both delay receivers,
both edge detectors and the toggle enable at the bottom, then the flop and the boost latch, then the
B1/B2 drivers and the B3/B4 drivers at the top. Each strip is a row of columns with an NMOS below a
PMOS of the same gate net, so one metal1 wire carries the gate of both. Every device keeps its
generator guard ring, and the rings of a row are joined by an li rail that is tied to the supply
wherever a source strip crosses it.

A strip has three channels of metal2 tracks. The NMOS strips drop into the channel below the row, the
PMOS strips rise into the channel above it, and the gates meet in the channel between the rows.
Tracks are packed left edge first, and a net that needs more than one channel climbs a metal3
column. VDD and VSS are ordinary nets of this scheme, with every track 0.4 um wide. The ports are
labelled on their metal2 tracks inside the cell, not on its edge.

The delay line is ten segments of 52 um of res_high_po_0p35 in series, in one guard ring on the
left of the strips. Its far end (rd) goes to the receiver gate in one metal1 bend rather than through
the channels, and the receiver, xd2 and the AOI input they drive sit in the first columns, because
the starved receiver output ckdb charges on a few uA. The tap (rt) is the bottom joint after the
fourth segment. It rises in metal1 straight into the gate channel of the bottom strip, where the tap
receiver sits next to the far-end receiver, so that the tap carries no metal3 column. Each 6 um plate PMOS is drawn as two 3 um
devices, which LVS merges back into the schematic's two-finger device. The wire loads (cw_*) are out
of ip/nb_nov.sp now that the layout brings its own wiring, 508 fF in all.

The rows of signoff/nb_nov.toml run two short benches on the extracted cell alone. blk_nov_stop
clears the flop with EN, toggles the plates seven times with CMP, PUMP_EN and BOOST high, and drops
EN 3 ns after a clock edge, inside a strobe and with Q high. The limit is 10 ns for the last plate
edge after EN falls. blk_nov_late first runs with CMP high to measure the strobe, the flop clock and
the plate swap after a rising and a falling clock edge. It then runs twice with CMP changing exactly
half a strobe after the strobe rises, the latest that the comparator may decide: CMP rises for the
decision at one clock edge and falls for the decision at the next. Each run must give exactly one
swap, inside the period of the decision that asked for it. A flop clocked too early misses the
rising CMP and swaps for the stale one a period later, which reads about 35 ns and three swaps.

================================= ====== ====== ======
Figure (extracted)                tt     slow   fast
================================= ====== ====== ======
strobe width, CLK rising (ns)     9.86   13.44  8.43
strobe width, CLK falling (ns)    10.67  16.62  7.75
flop clock after CLK rising (ns)  8.68   13.48  7.03
flop clock after CLK falling (ns) 8.39   14.67  5.76
flop clock before strobe end (ns) 2.85   2.87   2.55
plate swap after CLK rising (ns)  11.55  18.33  9.12
plate swap after CLK falling (ns) 11.56  19.73  8.09
swaps for two late decisions      2      2      2
swap after CLK, late decision (ns) 11.54 19.44  9.08
last plate edge after EN (ns)     2.73   4.08   2.13
================================= ====== ====== ======

All come from ``signoff run signoff/nb_nov.toml``, which also passes DRC and LVS. The drawn cell
before the tap, with the flop on the strobe's falling edge, swapped the plates 13.87 and 14.21 ns
after the clock edge at tt, 20.67 and 22.73 ns at slow and 11.02 and 10.14 ns at fast (rising and
falling edge, blk_nov_late's first run on that cell, extracted), so the pump now gets 2 to 3 ns more
of each 25 ns period. Most of what is left is the flop and the plate driver (about 2.9 ns at tt and
5 ns at slow from the flop clock to the plate edge). The strobe widths
moved by at most 0.6 ns from the drawn cell before the tap (9.65 and 10.17 ns at tt, 13.55 and 16.21
ns at slow, 7.98 and 7.20 ns at fast), so the comparator's benches can keep their strobe.

Open issues
-----------

**Idle current.** 6.10 uA at tt (blk_nov, schematic) against the 4 uA budget, 5.35 uA before the
tap receiver and the flop clock's AOI22 were added. The 40 fF strobe load alone costs 2.9 uA at
1.8 V and 40 M edges a second, and the delay line's own 20 fF charged at 20 MHz another 0.7 uA, so
the budget cannot be met while the comparator's input stays at 40 fF. Attempts so far:

* Halving the STROBE driver (1 um / 0.5 um) and the strobe AOI22's PMOS (0.42 um) gave 5.71 uA at
  tt with the strobe widths within 0.1 ns (a development deck of blk_nov at tt, schematic), but the
  strobe edges into 40 fF slow to about 1 ns, which delays the comparator's decision. Not kept.
* Shorter PMOS starvers in both receivers (L = 0.5 um) made no difference to the current (8.88 uA
  at fast either way, development deck of blk_nov, schematic), since the NMOS starver limits the
  crowbar, and narrowed the strobe at the rising clock edge by 0.5 ns. Not kept.

**Stress at fast.** nov_stress reads 2.112 V at fast (blk_nov, schematic) against 1.98 V. The worst
devices are the boost latch's NAND (xh2n, stack node h1x) and the slave's NOR (xl6q, stack node l6x).
At fast the schematic flop clock falls about 2.5 ns after the clock edge, which is where the bench
drops EN: the flop toggles Q to 0 while EN falls, so the top device of each stack turns off first
and the falling EN then kicks the floating stack node 0.13 V below VSS (or above VDD), where it
stays for microseconds. The same race could come at any corner if EN fell at the flop clock. The fix
still to be made is a reset that works on the latch nodes rather than through stacked gates, or a
clamp on each stack node driven from the inverse of its top input after one gate delay. A clamp
driven from the inverse directly was tried on every stack and not kept: in a plate driver it turns
on while the top input is still high and pulls the P gate down while the N gate rises.

The shorter PMOS starvers above were also a stress attempt: they took the receiver figure from
1.9864 to 1.9850 V at fast, and with the strobe 0.5 ns narrower they moved the flop clock onto the
EN fall, which showed the race above at 2.17 V (xf1n, the B4 driver's stack node, kicked by a glitch
on y4n). Apart from that race, the receivers' starved outputs (ckdb, d1sp, d1sn) sit up to 6 mV outside the
rails for more than 1 ns while the line ramps, through the gate-to-drain capacitance of the input
pair against the starving devices, which reads 1.985 to 1.986 V. Sub-millivolt offsets of the same
kind on other stack nodes read up to 1.981 V.

The master feedback node no longer overshoots: with the flop clocked from the tap, mf and m stay
within the rails for 1 ns at fast (the 2.15 V peak of the strobe-clocked flop is gone).

The boost gate node gb dips to -0.13 V at tt when BOOST falls, because the sc_hd buffer drives
BOOST with almost no wire load in the bench.

**Strobe width after extraction.** The strobe is about 4 ns wider on the extracted netlist than on
the schematic at tt, and 6 ns wider at slow (table above). The drawn line accounts for 0.7 ns of it:
res_high_po_0p35 has a higher resistance per length than the generic model and carries no body
capacitance. The rest is wiring on the starved receiver's input and output (6 fF on ckdb, 9 fF on rd
and the segment joints). A 400 um line (eight segments of 50 um) brought the extracted strobe back to
6.15 and 6.80 ns at tt and 8.91 and 11.03 ns at slow (``signoff run signoff/nb_nov.toml``), but the
schematic strobe then fell to about 4 ns. With that line, and with the rail bench's window 2 us
earlier, the rail rows at slow read 9 to 15 mV of ripple in CI, where the earlier runs had read 3.8 to
5.6 mV. Both changes were undone together, so the cause was not separated. The drawn comparator also
needs the wider strobe at slow (doc/notes/nb_comp.rst). The line stayed at 580 um until the tap
was added. The tap receiver's gate and wiring load the line part way along, which widened the
extracted strobe by about 1.4 ns at tt, so the line is now 520 um and the widths are back within
0.6 ns of the 580 um line without the tap.

Design notes
------------

**Starved inverter delay.** The first delay line was two inverters starved by always-on devices with
L = 10 and 20 um. The strobe came out about 1 ns wide instead of 6 ns, because the output node shares
its charge with the channel capacitance of the long device as soon as the switch turns on. We replaced
it with the poly RC line, which also tracks the corners better (local run of the blk_nov deck at tt).
The first cut also had an odd number of inversions in the delay path, which gave an inverted strobe.

**NAND stack undershoot.** With Q at the top of the NAND stack, the stack node fell to -0.29 V at tt
when the feedback input switched, which put 2.09 V across the lower device. Swapping the inputs, so
the feedback input sits next to the output, keeps that node above VSS (b1x now stays above -0.03 V at
fast).

**Plate edges on the supply ramp.** The top testbench counted one plate swap with EN low on the supply
ramp at tt and fast and two at slow. With EN low the flop had T = 0 and kept its state on its keepers
alone, and at each strobe edge the master and slave hand the state over. blk_nov_power showed the flop
flipping at a strobe edge near VDD = 1.63 V with a 1 ns step limit (2 edges at tt) and several times
with a 5 ns limit (8 edges), but never with 0.1 ns. So the swap came from large time steps across the
latch clock edges, where the solver landed on the other stable state of a flop that nothing drives.
We now hold the flop with EN low through its gates, so there is only one solution, and blk_nov_power
gives 0 edges at every corner and step limit. The boost latch got the same reset for B3/B4.

**Reset NAND stack.** The first reset NAND in the master had m next to the output and EN at the bottom.
After EN fell its middle node floated and was kicked to -0.16 V by the strobe feedthrough on m. With
EN next to the output and m at the bottom the node is tied to VSS whenever m is high, and the
undershoot is gone.

**Two-finger plate PMOS.** The first layout drew each 6 um plate PMOS as one two-finger device from
the generator. With the gate contact asked for on one side only, the generator still puts the gate
contact of the second finger on the other side, where our diffusion strips leave the device, so
Magic found metal1 spacing errors and the strips would have shorted to the gate. Each plate PMOS is
now two single-finger 3 um devices side by side.

**Plates parked at VDD.** With the pump disabled the flop rests at Q = 0, so B2 and B4 sat at VDD.
When the supply fell with EN low, each of those plates pulled its flying cap's free node to about
-0.6 V, and the output switch dumped that charge into VNEG. A short development deck (held off,
supply down in 1 us and up again with EN tied, fast) showed VNEG at -15.4 mV, still falling after
VDD had reached 0. Tying the shifters' and clamp's deep n-wells to VSS in the same deck moved it only
to -13.4 mV, so the wells were not the main path. B2 and B4 now come from NOR gates with the inverted
AND of EN and PUMP_EN (node pe), so all four plates rest at VSS whenever the pump is disabled. The
same deck then gave -4.7 mV on the supply fall, and the top bench at fast gave rail_off 8.96 mV
(15.70 mV before). The drawn cell has the two NOR gates and the NAND, and passes DRC, LVS and its
rows in signoff/nb_nov.toml.

**Tap routed through the channels.** The first tap sat half way along the 580 um line, with its
receiver in the flop's row, so rt climbed a metal3 column through two channels. The extracted
strobe widened from 9.65 to 13.2 ns at tt and the flop clock came after the strobe ended (swap 15.7
ns after the clock edge at tt, blk_nov_late extracted). A load in the middle of an RC line delays
both the tap and the far end. The tap receiver now sits beside the far-end receiver and rt rises
straight into its gate channel, and the flop clock's AOI22 and inverter are twice the minimum width,
since fcb and fc cross to the flop's row.

**Flop clocked before the decision.** With the tap a quarter of the way along, the flop clock came
at about 55 % of the strobe and blk_nov_late missed both late decisions at every corner (late swap
32.6 to 41.7 ns, extracted), because the flop loaded the previous CMP. At 40 % the rising CMP was
caught, but at tt a CMP that fell half a strobe after the strobe rose still glitched Q: T reached
the mux only 0.9 ns before the flop clock, through a minimum NAND3 and a long wire. At 60 % the
flop was clocked at the end of the strobe and nothing was gained. The tap is at 40 % with the NAND3
and its inverter widened, which gives the table above.

