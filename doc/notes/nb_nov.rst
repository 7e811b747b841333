nb_nov
======

nb_nov makes the comparator strobe from both CLK edges, holds the toggle flop that decides the plate
state, and drives the plates of the main pump (B1, B2) and of the boost pump (B3, B4).

The strobe is the XOR of the clock and a delayed copy of it. The delay is a 580 um line of 0.35 um
res_high_po with its own parasitic capacitance, read by a current-starved inverter. The inverted
strobe comes out of an AOI22 and a 2 um / 1 um inverter drives the STROBE port.

The toggle flop is a static master-slave flop that loads on the falling edge of the strobe. Its D
input is Q when T = CMP & PUMP_EN & EN is low and Q-bar when T is high, so EN stops the pump at the
next strobe without any extra edge. EN low also holds the flop at Q = 0 through two of its gates
(a NAND in the master, a NOR in the slave), so with EN low B1 sits low and B2 high. If EN falls
while Q is high, the plates make one swap about 3 ns later and then stay put.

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

Figures come from blk_nov (``signoff sim`` with the bench as in signoff/cases.toml, schematic, with the first 580 um line), with 40 fF on STROBE and 1 pF
from each plate to ground. CMP is high for 1 us, low for 1 us and high again. BOOST comes through a
sky130_fd_sc_hd__buf_1, is high from 0.55 to 0.813 us (it falls between two plate edges) and again
from 2.2 us. EN falls at 2.638 us through 50 ohm with a 1 ns edge, while a strobe is high and Q is 1.

================================ ======= ======= =======
Figure                           tt      slow    fast
================================ ======= ======= =======
strobe width, CLK rising (ns)    6.09    9.83    4.10
strobe width, CLK falling (ns)   5.63    7.91    4.59
plate skew B1 to B2 (ps)         189/17  -53/424 198/-46
strobe fall to plate edge (ns)   1.31    2.15    1.01
B3 after B1 (ps)                 195     374     130
B3 to B4 skew (ps)               -24     345     -80
B1/B2 and B3/B4 edges, BOOST on  20/20   20/20   20/20
B3/B4 edges after BOOST falls    0       0       0
EN fall to its plate edge (ns)   3.43    2.73    2.55
plate edges from 10 ns after EN  0       0       0
idle supply current (uA)         5.71    4.95    8.23
driver loss when toggling (uA)   3.89    3.30    4.66
largest node span (V)            2.03    1.90    2.21
================================ ======= ======= =======

The idle current is what nb_nov draws with CMP and BOOST low, so it is strobe and clocks only. Of the
5.7 uA at tt, 3.4 uA goes to the STROBE driver and its 40 fF load, 0.9 uA to the clock input and the
poly line, 0.8 uA to the AOI22 and 0.4 uA to the receiver. The driver loss is the toggling current
minus the ideal plate charge (2 x 1 pF x VDD x 20 MHz) and minus the idle current.

Two crossed corners were run once: ss_cold_lowrc (ss, 1.62 V, -40 C, res/cap low) and
ff_hot_162_highrc (ff, 1.62 V, 85 C, res/cap high).

================================ ============= =================
Figure                           ss_cold_lowrc ff_hot_162_highrc
================================ ============= =================
strobe width, CLK rising (ns)    6.24          6.99
strobe width, CLK falling (ns)   4.89          7.89
strobe fall to plate edge (ns)   2.15          1.30
B3 after B1 (ps)                 373           180
EN fall to its plate edge (ns)   2.73          1.75
plate edges from 10 ns after EN  0             0
B3/B4 edges after BOOST falls    0             0
idle supply current (uA)         4.73          6.22
largest node span (V)            1.91          1.83
================================ ============= =================

The narrowest strobe, 4.89 ns at ss_cold_lowrc, comes from the low-res poly line with slow devices.

blk_nov_power repeats the first 3 us of the top testbench on nb_nov alone: the supply ramps from 0 to
VDD in 2 us, the clock runs, EN is low and CMP, PUMP_EN and BOOST come from sc_hd buffers held low.
It counts plate edges as the top testbench does (a plate is high above half the supply of the moment,
counted only while VDD is above 1.2 V). It gives 0 edges at tt, slow and fast, with a 1 ns step limit
and also with the 5 ns step limit of the top testbench (slow), and 0 at both crossed corners.

Layout
------

The cell is drawn by layout/nb_nov.tcl from the kit's device generators and flattened into one
cell of 56.6 x 83.2 um (4709 um2). The transistors stand in four strips: the clock input, delay
receiver, edge detector and toggle enable at the bottom, then the flop and the boost latch, then the
B1/B2 drivers and the B3/B4 drivers at the top. Each strip is a row of columns with an NMOS below a
PMOS of the same gate net, so one metal1 wire carries the gate of both. Every device keeps its
generator guard ring, and the rings of a row are joined by an li rail that is tied to the supply
wherever a source strip crosses it.

A strip has three channels of metal2 tracks. The NMOS strips drop into the channel below the row, the
PMOS strips rise into the channel above it, and the gates meet in the channel between the rows.
Tracks are packed left edge first, and a net that needs more than one channel climbs a metal3
column. VDD and VSS are ordinary nets of this scheme, with every track 0.4 um wide. The ports are
labelled on their metal2 tracks inside the cell, not on its edge.

The delay line is eight segments of 72.5 um of res_high_po_0p35 in series, in one guard ring on the
left of the strips. Its far end (rd) goes to the receiver gate in one metal1 bend rather than through
the channels, and the receiver, xd2 and the AOI input they drive sit in the first columns, because
the starved receiver output ckdb charges on a few uA. Each 6 um plate PMOS is drawn as two 3 um
devices, which LVS merges back into the schematic's two-finger device. The wire loads (cw_*) are out
of ip/nb_nov.sp now that the layout brings its own wiring, 508 fF in all.

The row of signoff/nb_nov.toml runs benches/blk_nov_stop.sp, a short copy of blk_nov with nb_nov
alone. EN clears the flop first, the clock toggles the plates seven times with CMP, PUMP_EN and
BOOST high, and EN falls 3 ns after a clock edge, inside a strobe and with Q high. The limit is
10 ns for the last plate edge after EN falls.

=============================== ====== ====== ====== ====== ====== ======
Figure                          tt sch tt ext sl sch sl ext fa sch fa ext
=============================== ====== ====== ====== ====== ====== ======
last plate edge after EN (ns)   1.71   3.48   2.73   5.98   2.55   2.48
strobe width, CLK rising (ns)   5.62   9.65   7.91   13.55  4.58   7.98
strobe width, CLK falling (ns)  6.10   10.17  9.84   16.21  4.10   7.20
plate edges from 10 ns after EN 0      0      0      0      0      0
=============================== ====== ====== ====== ====== ====== ======

The schematic columns (sch) come from ``signoff sim signoff/nb_nov.toml blk_nov_stop --schematic``
and the extracted ones (ext) from ``signoff run signoff/nb_nov.toml``, at tt, slow (sl) and fast (fa).

Open issues
-----------

The idle current is above the 4 uA budget, mostly because 40 fF charged 40 M times a second costs
2.9 uA at 1.8 V by itself.

Several internal nodes overshoot the rails by 0.1 to 0.17 V at fast through gate-to-drain coupling (the
master feedback node reaches 2.15 V and -0.12 V), so the 1.98 V stress rule is not met at fast with
ideal rails. Slower edges on the latch clocks or a little more load on those nodes should fix it.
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
needs the wider strobe at slow (doc/notes/nb_comp.rst). The line stays at 580 um.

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
