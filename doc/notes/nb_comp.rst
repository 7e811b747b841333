nb_comp
=======

The comparator is a PMOS-input StrongARM with the latch nodes reset to ground. STROBE high
evaluates and STROBE low resets. The inputs sit near 0 V, so the input pair is pfet_g5v0d10v5: when
INP is 0.45 V below ground during start-up, the common source still rises to about 1.4 V, and that
is more than a 1.8 V oxide may see. Two AOI21 gates after the latch nodes hold CMP through the reset
phase, so CMP is valid from about 2.4 ns after STROBE rises (tt) until the next decision.

The tail is opened as soon as either latch node passes a NOR threshold. Common and the drains then
stop near 1.4 V instead of charging to VDD, which saves a good part of the supply charge.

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

Input pair and trim
-------------------

The pair is 48/0.5 um a side (nf = 12). The thick-oxide PMOS has about 22 mV um of threshold
mismatch, and at 24/0.5 um the raw sigma was 6.25 mV at tt. At 48/0.5 um it is 3.6 mV at tt and
3.3 mV at slow (blk_comp_mc, schematic, 10 samples at each corner).

The trim moves current between the two sides rather than adding it to one. Each side has 31 unit
segments (pfet_g5v0d10v5, 0.42/0.72 um) in parallel with its input device, switched in the source
so that the drain load does not change with the code. Bit k enables 2^k units on the INP side when
high and the matching 2^k units on the INN side when low. One code step therefore moves two units
and the trip point rises by one LSB, and the total current does not depend on the code, which keeps
the steps even (DNL below 0.05 LSB). One always-on unit on the INN side puts code 16 at zero, and
CAL enables one more (half an LSB). The INP side carries two spare units to match those drains.

The LSB is steep in the unit length (roughly as L to the power -2.6) and it grows with the wiring on
the drains. The unit length was picked with the wiring budget below so that the fast corner, where
the step is largest, stays under 1.5 mV.

Output latch
------------

Each half of the output latch is an AOI21. A latch node can pull CMP (or cmp_b) low only through a
footer that STROBE drives, and during the reset phase the two halves are a plain cross-coupled pair.
The internal reset signal comes three inverters after STROBE, so the footers are already off when
the reset switches start to pull the latch nodes down. This matters because the losing latch node
can take charge from its drain through the latch PMOS at the reset edge. The old NOR latch let that
bump reach CMP, and in a whole-circuit run at ngspice's default trtol it flipped CMP within one
0.74 ns step at the start of a reset phase.

A 0.42/0.5 um NMOS with its gate on VDD ties each footer node (qn1, qbn1) to ground. It is weak next
to the output's PMOS, and it only returns the footer node to ground after STROBE falls.

Results
-------

The testbench blk_comp finds the trip point for every code by bisection with ideal input sources,
one decision a try, reading CMP in the following reset phase. STROBE has the width that the drawn
nb_nov makes at the corner's supply (13.5, 9.6 and 7.2 ns at slow, tt and fast) on a 20 MHz clock,
a pulse on each edge, with 0.3 ns edges. CMP drives 5 fF. All figures in this table are schematic
runs of ``signoff sim signoff/cases.toml BENCH --corner CORNER``.

====================================== ====== ====== ======
Figure                                 tt     slow   fast
====================================== ====== ====== ======
LSB (mV)                               0.940  0.709  1.201
trip point at code 0 (mV)              -15.12 -11.37 -19.38
trip point at code 16 (mV)             -0.08  -0.04  -0.13
trip point at code 31 (mV)             14.02  10.60  17.83
largest DNL (LSB)                      0.027  0.024  0.030
CAL step (LSB)                         0.50   0.50   0.50
delay at 1 mV, CMP rising (ns)         2.36   4.01   1.61
delay at 1 mV, CMP falling (ns)        2.13   3.54   1.51
delay at 0.5 mV, worse edge (ns)       2.35   3.98   1.62
VDD current, CMP toggling (uA)         9.22   7.84   12.07
VDD current, CMP steady (uA)           8.79   7.47   11.40
kick charge per decision (fC)          45.5   33.9   54.3
kick on INP behind 400 kohm, 3 pF (mV) 15.5   11.6   18.5
kick on INP - INN (mV)                 0.32   0.28   0.35
lowest CMP held high, coarse steps (V) 1.792  1.611  1.972
highest CMP held low, coarse steps (V) 0.0003 0.0005 0.0001
====================================== ====== ====== ======

The delay at 0.5 mV comes from blk_comp_delay, which sets the output latch the other way with a
decision 50 mV beyond the trip point and then times the next one. The hold rows come from
blk_comp_hold, which runs with ``.option trtol=7`` and a 1 ns largest step, INP at +0.27 V and
then at -0.27 V, and reads CMP over every reset phase.

The kick on INP alone is mostly common mode. The common source swings by about 1 V and couples
through the 48 um input device into the 3 pF, and INN sees nearly the same step because of the
replica, so the difference is about 0.3 mV. The larger pair raised the kick on INP from 11 to 15 mV
at tt.

Wiring budget
-------------

The drawn cell adds wiring to the inner nodes, and that wiring slows the decision, steepens the
trim and raises the current. The testbench blk_comp_wired puts 12 fF from each of drain_p,
drain_n, latch_p, latch_n and common to ground (capacitors in the testbench on the inner nodes of
xdut) and measures the LSB from codes 0 and 31, the delay at 0.5 mV and the current. This is what
a tight symmetric drawing should give, and the extracted cell is expected to land close to it.

=================================== ====== ====== ======
Figure (blk_comp_wired, schematic)  tt     slow   fast
=================================== ====== ====== ======
LSB (mV)                            1.059  0.757  1.413
trip point at code 0 (mV)           -17.01 -12.12 -22.75
trip point at code 31 (mV)          15.81  11.34  21.04
delay at 0.5 mV (ns)                3.53   5.96   2.44
delay as a fraction of the strobe   0.37   0.44   0.34
VDD current, CMP toggling (uA)      13.07  10.74  16.06
=================================== ====== ====== ======

With more than about 15 fF on the drains the slow delay approaches half the strobe (6.75 ns) and
the fast LSB approaches 1.5 mV. Any difference between the two sides shows up as offset at code 16.

Stress
------

The testbench blk_comp_stress holds INP at -0.45 V, at -2 mV and at +0.45 V for 60 ns each, with
code 16 and CAL high. For every 1.8 V device it writes the largest of the six voltages between its
terminals (body included) at each time point, and tools/stress.tcl takes the largest value that
lasts 1 ns. The result is 1.7002 V at slow, 1.8517 V at tt and 1.9886 V at fast (raw peak
2.053 V), so the row is
still open at fast.

Before the footer leak devices went in, the footer nodes sat near -0.2 V through the whole reset
phase and xq_n1 saw 2.12 V. What is left comes from the reset switches. When reset falls they
inject charge into the drains and latch nodes, which go 20 to 70 mV below ground. A node that nothing
drives afterwards stays there. With INP at +0.45 V the INP side is off, so drain_p floats below
ground for the whole evaluation, and xlp_p sees VDD against it through its body. Since VDD is
1.98 V at fast, any node below ground for 1 ns fails the row. A slower reset edge (the reset
inverter's NMOS at 1 um) took the figure only from 1.998 to 1.994 V on a development deck, so it
was not kept. Dummy switches driven by a delayed complement of reset would cancel the charge and
are the next thing to try.

Known weaknesses
----------------

The supply current is above the 5 uA target: 9.2 uA at tt on the schematic and 13.1 uA with the
wiring budget (CMP toggling, 40 M decisions/s). About 4 uA of the latter is the wiring itself, since
each 12 fF node swings by 1.4 to 1.8 V every decision. The pair and the segments hold about 40
um^2 of thick-oxide gate per side, and common swings by 0.7 V.

The LSB follows the pair's overdrive, so it is 0.757 mV at slow against 1.413 mV at fast with the
wiring budget. With the fast LSB held under 1.5 mV, the trim reaches only 12.1 and 11.3 mV either
side of code 16 at slow, against 4 sigma plus the mean (about 13 mV at slow with 3.3 mV sigma). The
same ratio makes the trim drift with corner: a trim found at slow is off by (code - 16) x
(LSB_fast - LSB_slow) at fast.

A trim whose step is a ratio of resistors times VREF was tried and set aside. The replica's
600 kohm units ended on a level picked from a 64-step res_high_po ladder under VREF, and 16.5 units
from VREF to TAP lifted TAP by 16 LSB so that the level could stay above ground. The steps came out
even (1.457 mV, DNL under 0.001 LSB at tt) and would hold over corner. The trouble is time. INN now
moves through the replica's 400 kohm into its 3 pF, so an 8-LSB code step had reached only 3.5 % of
its final value 50 ns later and 7.8 % after 125 ns (tt, schematic), while the search gives each bit
one clock to settle and then takes its three decisions. Any trim applied at INN or at TAP meets the
same 1.2 us time constant, so a ratiometric trim has to act inside the comparator.

Trim pair on a resistor ladder
------------------------------

The second ratiometric trim put a small copy of the input pair (8/0.5 um a side, one sixth of a
48/0.5 um pair) on the same common source and drains. Its gates took two mirror-image taps of a
res_high_po ladder under VREF through 6-level NMOS selector trees driven by TRIM4..0 and CAL, so
that the trim step was a resistor ratio times VREF divided by six. Both divider inputs were lifted
to VREF/4 by 1.2 Mohm from VREF into TAP and into INN, which leaves the rail at -2 x VREF, and the
ladder was centered there. The netlists and configurations were kept outside the repository, and the
figures below are schematic runs of a short bench that finds the trip point at codes 0, 16 and 31
and at code 16 with CAL high.

=================================== ========= ========= ========= =========
Variant                             LSB tt    LSB slow  LSB fast  CAL (LSB)
=================================== ========= ========= ========= =========
no gate capacitors, 0.46 uA ladder  0.527     not run   not run   0.43
200 fF on each trim gate, 0.76 uA   1.340     1.401     1.353     0.45 to 0.50
400 fF on each trim gate, 0.8 uA    not run   1.563     1.473     0.45 to 0.50
=================================== ========= ========= ========= =========

Without capacitors the trim gates follow the common node when the strobe fires, and the trim pair
keeps only a third of its gain. With them the step is close to the aim, but we hit three problems
that were not solved in the time given:

* The LSB still moves by 3.5 % (200 fF) to 6 % (400 fF) between slow and fast.
* The upper half of the code range is steeper than the lower half (1.82 against 1.32 mV a code at
  slow with 400 fF), which a symmetric pair should not show.
* The gate capacitors behind the ladder's 150 to 200 kohm give a time constant near 80 ns, so the
  search would need about four clock cycles a bit to settle instead of one.

The ladder and the lifts also double the VREF current (about 2 uA). The trim therefore stays with
the segments for now.

Larger pair with the segment trim
---------------------------------

A 48/0.5 um pair with every segment unit doubled (a working copy, not kept) did not keep
the LSB. The blk_comp bench gave 0.956 mV at slow (range -15.3 to +14.3 mV), 1.054 mV at the ff
process with 1.62 V and -40 C, and 1.374 mV at fast (range -22.1 to +20.5 mV), with 13.0 uA of
supply current at fast. Widening the units to 0.84 um instead gave 1.003 mV at fast. The slow range
was short of 4 sigma, so this version was not kept either.

The present netlist keeps the 48/0.5 um pair for its sigma and sets the unit length (0.72 um) from
the fast LSB with the wiring budget. The slow reach is short in the same way (see Known weaknesses).

Thin-oxide input pair
---------------------

The fourth attempt at the slow reach and the trim drift put the pair and the segments on
pfet_01v8, with their body on common in a well of their own, so that no gate sees more than its
gate to source voltage. The figures below come from a development deck (12 fF on each inner node,
the netlist copied with capacitors added) run without the project's ngspice compatibility mode, so
the LSB figures are not directly comparable with the tables above, but the ratios are.

=========================================== ========= ========= ========= ============
Variant (24/0.5 um pair)                    LSB slow  LSB tt    LSB fast  current tt
=========================================== ========= ========= ========= ============
thick oxide, units 0.42/1.2 um, tail 2 um   0.87      not run   1.41      11.7 uA
thin oxide, units 0.42/1.4 um, tail 4 um    1.37      1.22      1.46      21.7 uA
=========================================== ========= ========= ========= ============

With thin oxide the LSB hardly moves with corner (fast over slow 1.06 against 1.63), because the
narrow long units and the wide pair shift against each other in a way that cancels the overdrive.
The unit length sets that ratio as well (1.2 at 1.2 um, 0.79 at 1.5 um). The raw sigma at slow was
3.6 mV over 12 samples against 6.4 mV for the thick 24/0.5 um pair, and the reach at slow was 22.0
and 20.5 mV, which covers 4 sigma. The cost is charge. The thin oxide has about three times the
gate capacitance per area, and the segments alone hold more gate than the pair, so the supply
current at tt doubled to 21.7 uA with the wiring budget (18.2 uA with a 36/0.3 um pair and 0.56 um
units). That would take the whole circuit over its 40 uA, so the attempt was not kept. The stress
of a thin pair at -0.45 V on INP was not checked.

Trim drift bench
----------------

The testbench blk_comp_drift trims one sample and reads it back hot. The sample's offset is a
source of -12.8 mV (3 x 4.27 mV) between TAP and INP, so it is seen through the divider's own
impedance, with the divider in its calibration state (leg off, VNEG clamped to ground through
100 ohm). The search runs as one transient at the corner's process with 1.62 V and -40 C. The code
goes to the comparator through sky130_fd_sc_hd__buf_2 cells on a rising clock edge, one cycle is
left to settle, and the next three decisions are counted, each read at the edge after it. The trip
point at TAP is then found by bisection with the code and CAL low, at 1.62 V and -40 C and again at
1.98 V and 85 C. Each try runs eight decisions and reads the last, so the inputs carry the kick of a
running loop.

The residual at the trim conditions should be within half an LSB, but on the 48/0.5 um segment
version at the fast process it came out at -3.1 mV, and the search picked code 7 where the ideal
source bench puts the sample at code 4. The difference came from TAP and INN moving apart under the
comparator's kick (see nb_div), and widening the divider's off switch moved the code to 3. A
residual near -3.3 mV remains and is not yet understood.

============================================== ====== ========== ==========
Comparator, divider off switch (fast process)  code   cold (mV)  hot (mV)
============================================== ====== ========== ==========
48/0.5 um pair, 1 um off switch                7      -3.12      -5.02
48/0.5 um pair, 20 um off switch               3      -3.25      -3.76
24/0.5 um pair, 20 um                          6      -3.19      -5.61
48/0.5 um pair, 0.72 um units (this netlist)   0      -2.08      -3.39
============================================== ====== ========== ==========

The limit on the hot residual is 1 mV at TAP, so the row fails at fast. With the present netlist
the search ends at code 0, because the bench's sample offset (-15.6 mV) is beyond the reach at
1.62 V and -40 C.

Layout
------

The drawn cell comes from layout/nb_comp.tcl, which places the kit's generator cells and wires
them with plain boxes. It is 46.0 by 129.5 um (5955 um^2). The sizes and unit counts are
variables at the top of the script, so a new sizing is a small edit there. Everything that
carries a differential signal is placed about one vertical axis, and from the bottom up the cell
holds the trim array, the input pair, the latch and the logic.

==================== ========================================================================
Part                 Arrangement
==================== ========================================================================
input pair           four 6/0.5 um nf=2 units a side, ABBA over BAAB in two thick-oxide rows,
                     a dummy at each end of each row
latch                each device as two 0.42 um halves, P side left of the axis and N side
                     right, a dummy at each end; reset switches of the drains and latch nodes
                     at the outer ends of the NMOS row
trim array           one column of 41 units a side, the two columns mirrored about the axis,
                     the switches outside them
logic                strobe inverters, NOR, output latch, tail and trim inverters in one PMOS
                     and one NMOS row; the gates on latch_p left of the axis and their
                     mirror images on latch_n right of it
==================== ========================================================================

Every pair unit is source, drain, source, so the unit is symmetric in itself. Every device keeps
its own guard ring and neighbours share the ring edge. A dummy has every terminal on its supply,
and LVS drops it. The thick-oxide rows have their own n-well, since an HV well may not hold a
thin device.

Each row has a channel of metal2 tracks above it for the gates and one below it for the sources
and drains. Metal1 drops come down from the strips and rises go up from the gate pads. Metal3
lines join a net's tracks in the different channels. Where a net pair sits on one side of the
axis each (latch rows and logic), both nets share one track, P on the left and N on the right, so
their wiring is an exact mirror image. Where the pair is interleaved (input pair, cross-coupled
gates) the two nets take the near and the far track in turns from one channel to the next, so
each has one near and one far track, the same neighbours and the same drops. The drain links
are the trim columns' drain straps carried straight up on metal3 at 1.13 um either side of the
axis, the latch links stand at 3.4 um either side, and every other line keeps 3.2 um from them.

The trim columns share one gate poly a column, and the switch units sit beside them at the same
1.06 um pitch, so each segment meets its own switch in its row. Empty rows between the bit groups
and at both ends hold dummy segments with source tied to drain. Their gates are on the shared
poly, so LVS keeps them and the schematic carries them as xseg_dummy_p and xseg_dummy_n (8 units a
side).

================================ ==========================================
Check                            Result
================================ ==========================================
signoff drc (Magic and KLayout)  0 errors
signoff lvs, pex                 pass
signoff spec, comp_lsb <= 2 mV   pass at all three corners
other spec rows                  DNL passes, six rows fail, see below
================================ ==========================================

The testbench blk_comp_lsb finds the trip point at codes 0, 16 and 31 by bisection, with the same
strobe and sources as blk_comp, and gives the LSB from codes 0 and 31. A search that ends on the
edge of its 80 mV window means that the comparator never decided, and then no figure is printed.
The figures below are for the sizing with the 48/0.5 um pair and 0.77 um trim units. The
present 0.72 um units give an extracted LSB of 1.298, 0.935 and 1.656 mV at tt, slow and fast,
with the code 16 trip point at -0.05, 0.17 and -0.05 mV (``signoff run signoff/nb_comp.toml``).

================================ ====== ====== ====== ====== ====== ======
Figure (blk_comp_lsb)            tt            slow          fast
-------------------------------- ------------- ------------- -------------
                                 sch.   ext.   sch.   ext.   sch.   ext.
================================ ====== ====== ====== ====== ====== ======
trip point at code 0 (mV)        -13.22 -18.74 -10.28 -13.52 -16.56 -23.56
trip point at code 16 (mV)       -0.07  -0.03  -0.04  0.22   -0.16  -0.02
trip point at code 31 (mV)       12.25  17.37  9.58   13.07  15.14  21.78
LSB (mV)                         0.822  1.165  0.641  0.858  1.023  1.462
================================ ====== ====== ====== ====== ====== ======

The schematic figures come from ``signoff sim signoff/nb_comp.toml blk_comp_lsb --schematic`` and
the extracted ones from ``signoff run signoff/nb_comp.toml``.

The wiring on each node, summed from the capacitors of ``signoff extract signoff/nb_comp.toml
nb_comp``, is below. The two sides agree within 0.07 fF.

================ ========= ========= ================================================
Node             P (fF)    N (fF)    Largest parts
================ ========= ========= ================================================
drain            31.28     31.34     common 7.6, INP 3.0, n-well 2.8 in the pair rows
latch            16.58     16.52
common           74.5
================ ========= ========= ================================================

The rows of the drawn cell, from ``signoff run signoff/nb_comp.toml`` on the extracted netlist
(40 fixed-seed samples for the offset), are below. Every failing row is on the pending list.

================================ ============ ================================= ========
Row                              Limit        Extracted                         Result
================================ ============ ================================= ========
comp_lsb (tt, slow, fast)        2.0 mV       1.298, 0.935, 1.656 mV            pass
comp_lsb_fine (blk_comp)         1.5 mV       1.298, 0.935, 1.656 mV            fail
comp_dnl                         0.5 LSB      0.079, 0.035, 0.076 LSB           pass
comp_offset_mean (tt)            1 mV         -1.29 mV                          fail
comp_offset_sigma (tt)           5 mV         5.40 mV                           fail
comp_delay (slow)                0.5          0.98 of the 13.5 ns strobe        fail
comp_stress (fast)               1.98 V       2.018 V                           fail
comp_current (tt)                5 uA         28.7 uA (schematic 9.2 uA)        fail
================================ ============ ================================= ========

The mean offset over 40 samples has about 0.85 mV of sampling spread at this sigma, and the
code 16 trip point without mismatch is -0.05 mV, so that row is close to what 40 samples can
resolve. The delay and the current follow the wiring, which is charged every decision (about
510 fF over all nodes).

The drains are still well above the 12 fF that the schematic budgets. Magic extractions of cut
copies of the cell put 10.9 fF of each drain in the trim column, 15.8 fF in the pair rows with
their channels and 4.6 fF in the latch rows. Most of the pair rows' share is the pair itself: the
6 um source and drain strips and their drops run beside each other at the finger pitch, and that
coupling is not in the schematic. The trim column's share comes from its drain strap over the
n-well and beside the shared gate poly, and from the two straps facing each other.

Drawing failures met
--------------------

Logic rows centred by count. The logic rows were placed from a fixed count of devices left of
the axis. When the leak devices were added on the left, d_n1 moved right of the axis, and since
latch_p and latch_n share a track there (P left, N right), the two latch nodes were shorted and LVS
failed. The script now finds the first gate on latch_n and puts the axis in front of it.

Latch gates in the latch rows. Moving the NOR and output latch devices that take a latch node
(d_p1, d_p2, q_p1, qb_p1, q_n1, qb_n1, d_n1, d_n2) into the latch rows shortened the latch links
from about 47 um to 12 um. The latch nodes only went from 16.5 to 15.6 fF and the drains rose
from 31.3 to 32.3 fF, because the extra strips and tracks in the latch channels took most of the
gain. The slow decision at 0.5 mV went from 13.9 to 12.5 ns with CMP rising, but with CMP falling it
no longer decided within the strobe (blk_comp_delay of branch comp, slow, extracted). It was not
kept.

Metal3 notch between stacked vias. Two VDD tracks of neighbouring channels 0.6 um apart got via2
pads on one 0.3 um link, and the gap between the pads left a notch under the metal3 spacing
(met3.2 in Magic, m3.2 in KLayout). Links are now 0.4 um wide.

Trim wells apart. With the 0.77 um units the columns' rings became narrower, and the two thick
n-wells at the axis ended 1.0 um apart (nwell.2a, nwell.8, hvi.5). The columns are now placed
from the ring width, so the rings stay 0.92 um apart and the wells merge.

Drain strap on metal3. Moving the trim column's drain strap from metal2 to metal3, with a via2 at
every row, raised each drain from 27.5 to 29.0 fF (24/0.5 um pair), because the two straps then
coupled 3.8 fF to each other. It was not kept.

Empty tracks in the core channels. An empty track between every pair net and its neighbours left
the drains unchanged at 27.5 fF and took 0.4 fF off the latch nodes (24/0.5 um pair), so it was not
kept. Bringing the channels from 1.0 to 0.6 um off the rows took 0.6 fF off each drain and is
kept.

Earlier drawing. The first drawing held the pair, the latch and the logic in one PMOS and one
NMOS row with tracks across the whole width. It gave 31 fF on each drain and 25 fF on each latch
node with the 24/0.5 um pair, the two sides apart by up to 1.6 fF, a trip point of 5.0 mV (tt)
and 7.5 mV (fast) at code 16, and no decision within the strobe at slow. The mirrored drawing
above took the code 16 trip point of the same netlist to -0.27 mV at tt, 0.01 mV at slow and
-0.39 mV at fast (``signoff run signoff/nb_comp.toml``).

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

Top node of the divider left floating. During the search the divider's top node was held by a
1 um switch, so the 2 pF between it and TAP did not act on the comparator's kick and TAP moved more
than INN at each decision. The search then settled 3 to 4 codes off. The off switch is now as wide
as the on switch (blk_comp_drift, fast).

Tracks in first-use order. The first extraction gave the channels' tracks in the order in which
the script met the nets, so latch_p and latch_n had different neighbours and lengths (3 fF apart)
and the trip point at code 16 was beyond the 20 mV search window. Pairing the tracks between
static nets at one length brought it to 2.8 mV at tt.

Reset link beside a latch link. The metal3 link of reset ran next to that of latch_n, and the
0.7 fF of difference against latch_p moved the trip point by 6 mV (tt, extracted). The latch
links now keep 6.4 um from every other link.

Drops and rises in one channel. With the PMOS drains and the NMOS gates in one channel, a drop
from above and a rise from below met on metal1 once the track order changed, and LVS found reset,
common and the latch nodes shorted. They are now in two channels.

Dummy segments seen by LVS. The gap rows' segments have source on drain but their gate on INP or
INN, so LVS keeps them. They were added to the schematic.

Output latch flipped at a reset edge. The NOR latch took the latch nodes straight as its set and
reset inputs. At the reset edge the losing latch node can take charge from its drain, and in a
whole-circuit run at ngspice's default trtol CMP flipped within one 0.74 ns step (TAP at +0.27 V).
The block bench alone did not reproduce it. The latch is now gated by STROBE and reset comes three
inverters later, and blk_comp_hold checks the hold with coarse steps at every corner.

Footer nodes below ground. The STROBE footers of the new output latch left their channel charge on
qn1 and qbn1 when STROBE fell, about -0.2 V for the whole reset phase, so xq_n1 saw 2.12 V at fast
(blk_comp_stress). A weak NMOS from each footer node to ground, gate on VDD, fixed it.

Development runs without the compatibility mode. The first sizing runs were made with a copied
netlist in plain ngspice, without the compatibility mode that the sign-off runs use. There the
trim step came out 26 % steeper than in the sign-off runs of the same netlist (0.865 against
0.688 mV at slow with the wiring budget), and the unit length was first set to 0.77 um on those
figures. Every figure in the tables above comes from signoff runs, and the unit is now 0.72 um.
