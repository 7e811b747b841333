nb_nov
======

nb_nov makes the comparator strobe from both CLK edges, holds the toggle flop that decides the plate
state, and drives the two pump plates.

The strobe is the XOR of the clock and a delayed copy of it. The delay is a 580 um line of 0.35 um
res_high_po with its own parasitic capacitance, read by a current-starved inverter. The inverted
strobe comes out of an AOI22 and a 2 um / 1 um inverter drives the STROBE port.

The toggle flop is a static master-slave flop that loads on the falling edge of the strobe. Its D
input is Q when T = CMP & PUMP_EN & EN is low and Q-bar when T is high, so EN stops the pump at the
next strobe without any extra edge. The flop has no reset, so testbenches set it with .ic.

Each plate driver has separate P and N gate drives. A NAND drives the P gate and a NOR drives the N
gate, and each of them waits for the other output device to turn off, so the output stage never
conducts through both devices. B1 follows Q and B2 follows Q-bar.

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
EN        in     block enable
STROBE    out    comparator evaluate pulse, one per CLK edge
B1, B2    out    plate drives in antiphase
========= ====== ==================================================

Results
-------

All figures come from blk_nov with 40 fF on STROBE and 1 pF from each plate to ground. CMP is high for
1 us, low for 1 us and high again, and EN falls at 2.613 us while a strobe is high.

================================ ======= ======= =======
Figure                           tt      slow    fast
================================ ======= ======= =======
strobe width, CLK rising (ns)    6.09    9.83    4.10
strobe width, CLK falling (ns)   5.63    7.91    4.58
plate skew B1 to B2 (ps)         172/6   -90/395 180/-66
strobe fall to plate edge (ns)   1.29    2.12    0.99
last plate edge before EN (ns)   20.0    15.5    22.3
idle supply current (uA)         5.70    4.95    7.84
driver loss when toggling (uA)   3.71    3.17    4.42
largest node span (V)            2.01    1.84    2.27
================================ ======= ======= =======

The idle current is what nb_nov draws with CMP low, so it is strobe and clocks only. Of the 5.7 uA at
tt, 3.4 uA goes to the STROBE driver and its 40 fF load, 0.9 uA to the clock input and the poly line,
0.8 uA to the AOI22 and 0.4 uA to the receiver. The driver loss is the toggling current minus the
ideal plate charge (2 x 1 pF x VDD x 20 MHz) and minus the idle current.

No plate edge follows the fall of EN, and B1 stays within a few uV afterwards at every corner.

Open issues
-----------

The idle current is above the 4 uA budget, mostly because 40 fF charged 40 M times a second costs
2.9 uA at 1.8 V by itself.

Several internal nodes overshoot the rails by 0.1 to 0.17 V at fast through gate-to-drain coupling (the
master feedback node reaches 2.15 V and -0.12 V), so the 1.98 V stress rule is not met at fast with
ideal rails. Slower edges on the latch clocks or a little more load on those nodes should fix it.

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
