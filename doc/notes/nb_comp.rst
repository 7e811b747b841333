nb_comp
=======

The comparator is a PMOS-input StrongARM with the latch nodes reset to ground. STROBE high
evaluates and STROBE low resets. The inputs sit near 0 V, so the input pair is pfet_g5v0d10v5: when
INP is 0.45 V below ground during start-up, the common source still rises to about 1.4 V, and that
is more than a 1.8 V oxide may see. A NOR pair after the latch nodes holds CMP through the reset
phase, so CMP is valid from about 2 ns after STROBE rises (tt) until the next decision.

The tail is opened as soon as either latch node passes a NOR threshold. Common and the drains then
stop near 1.4 V instead of charging to VDD, which takes the supply charge per decision from about
300 fC to about 170 fC at tt.

Ports
-----

=========== ======================================================
Port        Function
=========== ======================================================
VDD, VSS    supply
STROBE      evaluate while high, reset while low
INP         tap of the divider (TAP)
INN         replica node at ground
TRIM4..0    offset trim, offset binary, 16 is mid
CAL         lowers the trip point by half an LSB while high
CMP         1 when INP is above INN plus the trip point
=========== ======================================================

Trim
----

The trim moves current between the two sides rather than adding it to one. Each side has 31 unit
segments (pfet_g5v0d10v5, 0.42/0.85 um) in parallel with its input device, switched in the source
so that the drain load does not change with the code. Bit k enables 2^k units on the INP side when
high and the matching 2^k units on the INN side when low. One code step therefore moves two units
and the trip point rises by one LSB, and the total current does not depend on the code, which keeps
the steps even (DNL below 0.05 LSB). One always-on unit on the INN side puts code 16 at zero, and
CAL enables one more (half an LSB). The INP side carries two spare units to match those drains.

The unit length sets the LSB. It is steep in length (0.8 um gives 1.74 mV and 1.0 um gives 1.07 mV
at tt), so 0.85 um is not a rounding of a round number.

Results
-------

The testbench blk_comp finds the trip point for every code by bisection with ideal input sources,
one decision a try, reading CMP in the following reset phase. STROBE is a 6 ns pulse on each edge of
a 20 MHz clock with 0.3 ns edges. CMP drives 5 fF.

====================================== ====== ====== ======
Figure                                 tt     slow   fast
====================================== ====== ====== ======
LSB (mV)                               1.484  1.118  1.852
trip point at code 0 (mV)              -24.02 -17.99 -30.11
trip point at code 16 (mV)             -0.19  -0.08  -0.28
trip point at code 31 (mV)             22.00  16.65  27.31
largest DNL (LSB)                      0.046  0.027  0.057
CAL step (LSB)                         0.49   0.49   0.49
delay at 1 mV, CMP rising (ns)         1.95   3.24   1.29
delay at 1 mV, CMP falling (ns)        1.71   2.82   1.18
VDD current, CMP toggling (uA)         7.13   5.81   9.08
VDD current, CMP steady (uA)           6.71   5.45   8.44
largest voltage on a 1.8 V device (V)  1.854  1.695  2.042
largest input pair gate to source (V)  1.70   1.74   1.66
kick charge per decision (fC)          6.1    7.7    6.0
kick on INP behind 400 kohm, 3 pF (mV) 11.1   7.9    13.1
kick on INP - INN (mV)                 0.35   0.28   0.39
====================================== ====== ====== ======

The stress rows hold INP at -0.45 V and then at +0.45 V for 60 ns each. An earlier
version stepped INP between the two in 0.1 ns, which pulled drain_p 0.19 V below ground through
the pair's gate to drain capacitance. TAP cannot move that fast, so that figure was not kept.

The kick on INP alone is mostly common mode. The common source swings by about 1 V and couples
through the 24 um input device into the 3 pF, and INN sees nearly the same step because of the
replica, so the difference is about 0.3 mV.

The testbench blk_comp_mc finds the trip point at code 16 for 20 mismatch samples.

======== =============== ==============
Corner   sigma (mV)      range (mV)
======== =============== ==============
tt       6.0             -16.7 to 11.1
slow     5.7             -16.2 to 9.9
fast     7.3             -20.0 to 13.7
======== =============== ==============

The sigma is above the 5 mV target. The trim range at tt (-24 to +22 mV) still covers about
3.7 sigma.

Sample 5 is the one with a large offset (-16.7 mV at tt, -16.2 mV at slow, -20.0 mV at fast). At
slow the code that trims it is 30 (16 + 16.2 / 1.118, rounded), which leaves about -0.5 mV. The
same code at fast leaves -20.0 + 14 x 1.852 = +6.0 mV, about 3 LSB. These residuals come from the
code 16 trip points of each sample and the corner's LSB, using the straight trim line (DNL under
0.06 LSB); a full bisection of that sample at code 30 was not run.

Known weaknesses
----------------

The supply current is above the 5 uA target (7.1 uA at tt with CMP toggling). The input pair and
the trim segments together hold about 30 um^2 of gate per side, and common swings by about 0.7 V
every decision. A double-tail arrangement, with the latch on its own tail, would let the input stage
stop earlier and is the next thing to try.

The LSB follows the pair's overdrive, so it falls to 1.12 mV at the slow corner, and 16 LSB is then
only 18 mV against the 22 mV target. The trim therefore drifts with corner in the same way; a trim
found at slow is off by (code - 16) x (LSB_fast - LSB_slow) at fast.

At the fast corner the charge injection from the reset switches takes the drain and latch nodes
about 60 mV below ground for a few tens of picoseconds at each STROBE edge, so a 1.8 V device sees up
to 2.04 V. This is over the 1.98 V rule and is open.

Design failures met
-------------------

Trim by switched drain segments. The first trim switched unit segments in at the drain. The segment
brings its drain capacitance along with its current, and the capacitance won, so the trip point
moved the wrong way (-1.2 mV a step). Moving the switch into the source fixed the sign (tt bisection
runs on the development netlist).

Trim on one side only. Adding segments on the INP side while a fixed 16 units sat on the INN side
gave steps from 3 mV near code 0 to 2.1 mV near code 31, because the total current changed with the
code. Steering every bit between the two sides made the steps even.

Segments with shared diffusion. Bits built as one device with nf = 2^k put code 16 1.5 mV off zero,
since a 16-finger device has less drain junction than five separate ones. Building every bit from
repeated unit devices (m=) put code 16 at -0.02 mV.

Tail stopped by a series stack. Cutting the tail with two series PMOS gated by the latch nodes
saved power at tt but never resolved at the slow corner, because the stack opened before the latch
had the headroom to regenerate. A NOR of the latch nodes driving one stop device fixed it (3.2 ns
at slow, 1 mV overdrive).

Names clashed. Internal nodes named trim0..trim4 were the TRIM0..TRIM4 ports, since SPICE does not
tell case apart, and the segments were tied to the trim inputs. They are now seg0_p and so on.
