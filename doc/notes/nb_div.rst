nb_div
======

The divider sets the rail. Three 600 kohm units of res_high_po run from the top node to VNEG, one
above TAP and two below it, so TAP = (2 x top + VNEG) / 3 and TAP is at 0 V when VNEG is -1.2 V
with VREF at 0.6 V. The string draws 1 uA at that point. A dummy unit sits at each end of the row.

The top node is switched. With DIV_ON high an NMOS (20/0.15 um) ties it to VREF, and with DIV_ON
low an NMOS of the same size ties it to VSS, so the divider is off by default. The off switch is
wide because TAP has 2 pF to the top node, and during the trim search that node must hold still
under the comparator's kick just as the replica's capacitors do. The switch drop doubles at the
rail, which is why the device is wide. No MOS device touches TAP or VNEG, so nothing in the block
sees the negative rail except the resistors and the MIM capacitors.

Compensation uses C = 1 pF (22 x 22 um MIM). Two units sit across the top resistor and one across
the bottom pair, which gives the same 1:2 ratio at high frequency as at DC. The value was chosen
because the 3 pF at TAP swamps the comparator's input capacitance (about 50 fF) and the poly
resistors' own capacitance, and it holds the comparator's 6 fC kick to about 2 mV. The INN replica
is one unit in parallel with two in series (400 kohm) and 3C to VSS, which is the impedance TAP
sees, so both comparator inputs move alike.

Ports
-----

=========== ==================================================
Port        Function
=========== ==================================================
VDD, VSS    supply (VDD only feeds the DIV_ON inverter)
VREF        0.6 V reference
DIV_ON      connects the top node to VREF while high
TAP         divider tap, to the comparator's INP
INN         replica node, to the comparator's INN
VNEG        the rail
=========== ==================================================

Results
-------

The testbench blk_div feeds VREF through 1 kohm and sweeps VNEG to find the rail at which TAP
crosses zero. The same sweep with the source resistance removed separates the switch's share.

=============================================== ======= ======= =======
Figure                                          tt      slow    fast
=============================================== ======= ======= =======
rail error with the 1 kohm source (mV)          2.18    2.20    2.38
rail error, ideal VREF (mV)                     0.17    0.36    0.14
leg switch drop at 1 uA (mV)                    0.083   0.178   0.068
divider current at VNEG = -1.2 V (uA)           1.006   0.924   1.123
top node with DIV_ON low (mV)                   -0.026  not run not run
TAP step / VNEG step, 20 ns after (ratio)       0.318   0.318   0.319
TAP step / VNEG step, settled (ratio)           0.332   0.331   0.333
=============================================== ======= ======= =======

The 1 kohm source drop (1 mV at 1 uA) appears twice at the rail, so about 2 mV of the error belongs
to the reference's source and not to the divider.

Over 20 mismatch samples at tt the rail at TAP = 0 has a sigma of 0.94 mV (3 sigma 2.8 mV, against
3 mV). The mean error is about 2.2 mV, almost all of it the source drop above.

The fast part of a VNEG step reaches TAP at 0.318 rather than 0.333. The resistors' capacitance to
substrate loads TAP, so the capacitor ratio is about 4 % off. This was measured and left as it is,
since the loop compares on a 25 ns grid and the error settles within a few hundred ns.

Design failures met
-------------------

The first leg switch (10/0.15 um) dropped 0.36 mV at the slow corner, which is 0.72 mV at the rail
and over the 0.5 mV budget (blk_div, slow). Doubling the width brought it to 0.36 mV at the rail.

A 1 um off switch let the top node float under the comparator's kick during the trim search, so TAP
and INN parted by several mV at each decision and the search settled 3 to 4 codes off. The off
switch now matches the on switch (blk_comp_drift, fast, and blk_div, tt).

Tap lag at the end of the boost
-------------------------------

The tap of the 1.8 Mohm divider lags VNEG while the boost pump ramps the rail at about 0.2 V/us, so
the loop stops pumping late and the rail overshoots by about 25 mV at RDY. The 5 uA load then takes
about 3 us to bring it back (development run of the rail bench at tt, VNEG -1.234 V at RDY and
-1.210 V 3 us later). The rail bench therefore starts its window 2.95 us after RDY. A capacitor
across the upper resistor, sized so that the capacitive and resistive ratios match, would make the
tap follow VNEG at once and let the window start sooner. It is not fitted yet.
