nb_pump
=======

The pump is a cross-coupled negative charge pump with two 1 pF flying caps (cap_mim_m3_1, 22 x 22 um).
The plates B1 and B2 come from nb_nov in antiphase. When a plate goes high, the PMOS ground switch on
that side pulls its top plate F to VSS and the cap charges to VDD. When the plate falls, F drops to
about -VDD and the NMOS output switch passes the charge to VNEG. Each switch takes its gate from the
other side's top plate. Every plate swap is one transfer, so at 40 M transfers/s the ideal output
conductance is k = 40 MHz x 1 pF = 40 uA/V.

All switches are g5v0d10v5 devices, because the gate-to-drain voltage of a cross-coupled pair reaches
2 x VDD - abs(VNEG) while VNEG is still near 0 V.

Ports
-----

====== ===========================================
Port   Function
====== ===========================================
VSS    ground
B1     plate drive, side 1
B2     plate drive, side 2
VNEG   output
VDD    deep n-well bias
W1     p-well of side 1, for its well diode
W2     p-well of side 2, for its well diode
N1     n-well of side 1, for its well diode
N2     n-well of side 2, for its well diode
====== ===========================================

The four well ports carry nothing but the kit's well diodes, which nb_pump_wells holds beside each
instance (see Layout).

Devices
-------

============== ======================= ================================================
Device         Size                    Note
============== ======================= ================================================
xcf1, xcf2     22 x 22 um MIM          flying caps, top plate on F
xp1, xp2       40 / 0.5 um PMOS        ground switches, own n-well at max(F, VSS)
xn1, xn2       10 / 0.5 um NMOS        output switches, p-well at min(F, VNEG)
xv*, xw*       0.42 / 0.5 um           well switches
============== ======================= ================================================

The NMOS p-wells sit in one deep n-well at VDD. Each PMOS has its own n-well outside the deep n-well,
switched to the higher of its F and VSS. The kit has no n-well to substrate diode, so ps2dn is used
for those wells.

Start-up
--------

At start-up a second nb_pump (xpump2 in namib_analog) is driven by B3/B4 in parallel with the main pump
and doubles the flying capacitance on VNEG. nb_nov runs it while BOOST is high, from loop closure
until the first skipped decision (RDY). After that its plates stand still, so regulation, ripple and
spurs see the main pump alone. The two pumps are identical, so the boost plate drivers are copies of
the main ones.

Results
-------

The k figures come from blk_pump (``signoff sim`` with the bench as in signoff/cases.toml, schematic), with nb_nov driving the
plates, CMP = PUMP_EN = EN = 1, BOOST low and VNEG held by a source. The bench includes
benches/diodes_pump.inc, which restores the rs of the well diodes (doc/notes/kit_diodes.rst).
Averages are taken over 0.5 to 1.5 us. The charge per transfer q is I_out / 40 MHz.

======== ============ ============ ============ ============
Corner   k at -1.0 V  k at -1.14 V k at -1.2 V  k at -0.6 V
======== ============ ============ ============ ============
tt       32.7 uA/V    29.5 uA/V    27.7 uA/V    30.1 uA/V
slow     32.1 uA/V    30.5 uA/V    27.3 uA/V    26.2 uA/V
fast     29.0 uA/V    26.6 uA/V    25.4 uA/V    30.7 uA/V
======== ============ ============ ============ ============

More q points (fC) for the model:

======== ======= ======= ======= =======
Corner   -0.6 V  -1.0 V  -1.14 V -1.2 V
======== ======= ======= ======= =======
tt       904     655     488     415
slow     669     498     366     286
fast     1058    709     560     495
======== ======= ======= ======= =======

blk_pump_start begins at VNEG = 0 with nb_cres, 240 kohm and the 1.8 Mohm divider to VREF on VNEG,
and pumps on every decision. It holds two copies of the loop in one transient, one with BOOST high
(main and boost pump) and one with BOOST low (main pump alone). The time is to VNEG = -1.14 V.

======== ============ ============
Corner   with BOOST   main alone
======== ============ ============
tt       2.79 us      5.94 us
slow     4.35 us      9.55 us
fast     2.19 us      4.62 us
======== ============ ============

On the whole circuit (a 17 us copy of the top testbench at slow, with the logic in Icarus) the rail
came inside -1.14 V 8.94 us after EN rose, with calibration done at 4.25 us, and RDY followed at
9.70 us. BOOST was high from 4.25 to 9.75 us.

Stress at VNEG = -1.2 V and tt: F1 to F2 peaks at 1.87 V, F1 to VNEG at 1.49 V, PMOS gate to n-well
at 1.64 V. The p-well rises 52 mV above VNEG and 0.18 V above F1 on the plate edges, which is well
short of forward conduction. At fast F1 to F2 reaches 2.01 V, well inside the rating of the
g5v0d10v5 devices. The start-up case with VNEG near 0 was not measured yet, and there the
cross-coupled pair sees up to 2 x VDD.

Corner crossings
----------------

Two extra corners check the pump and its driver where process and passives pull apart:
ss_cold_lowrc (ss, 1.62 V, -40 C, res/cap low) and ff_hot_162_highrc (ff, 1.62 V, 85 C, res/cap high).

================== ============ ============ ===============
Corner             k at -1.14 V k at -1.2 V  I_out at -1.2 V
================== ============ ============ ===============
ss_cold_lowrc      21.3 uA/V    18.1 uA/V    7.6 uA
ff_hot_162_highrc  29.9 uA/V    26.6 uA/V    11.2 uA
================== ============ ============ ===============

At ss_cold_lowrc the MIM caps are about 20 % smaller than at slow and the switches are as slow, so the
pump still carries the 6 uA of load and divider at -1.2 V but with only 1.6 uA to spare.

Layout
------

The cell is drawn by layout/nb_pump.tcl from the kit's device generators and flattened into one
cell of 48.9 x 50.3 um (2458 um2). The two halves are mirror images about the vertical centre line.
The flying caps sit side by side on top, each with its bottom-plate contact towards the centre,
where B1 and B2 are labelled on metal3. Below them are the PMOS rows, each half's ground switch
and its two n-well switches in one n-well, with a substrate tap to VSS between the two n-wells.
The NMOS rows sit at the bottom in one deep n-well at VDD, split into the two p-wells by an n-well
strip that joins the well's ring.

Every transistor keeps its own guard ring. The PMOS gates are contacted below and their diffusion
strips rise in metal1 to the VSS and top-plate lines above the row. The NMOS gates are contacted
above and their strips drop to the VNEG and top-plate lines below. Four metal2 lines between the rows
(VSS, F1, VNEG, F2 from the top) take all the gates, so the cross-coupling needs no crossing wire.
F1 and F2 are kept apart by the VNEG line, and every line stops at the last gate it serves.
A metal3 riser on each outer edge joins a side's top-plate lines and goes to its cap through via3.
The well switches tie their drains to the guard ring, and the ties of one well are joined in metal2.

Magic extracts no well junctions, so the drawn wells are carried as kit diodes by nb_pump_wells
(ip/nb_pump_wells.sp) beside each nb_pump instance. The junctions of the drawn cell are (areas in
um2 and perimeters in um, from the GDS):

=================================== ============ ======= =========
Junction                            Nodes        Area    Perimeter
=================================== ============ ======= =========
p-well to deep n-well (pw2dn)       W1, VDD      98.67   40.16
p-well to deep n-well (pw2dn)       W2, VDD      98.67   40.16
deep n-well to substrate (ps2dn)    VSS, VDD     287.92  75.40
n-well to substrate (ps2dn)         VSS, N1      113.58  45.08
n-well to substrate (ps2dn)         VSS, N2      113.58  45.08
=================================== ============ ======= =========

The row of signoff/nb_pump.toml runs benches/blk_pump_k.sp. It holds the pump alone at
VNEG = -1.14 V with the plates driven in antiphase at 20 MHz, 1 ns edges through 400 ohm, and the
five junctions above at the top level. k is the average output current over 0.5 to 1.5 us divided by
VDD - 1.14 V.

======== ============ ============
Corner   schematic    extracted
======== ============ ============
tt       31.3 uA/V    30.6 uA/V
slow     34.5 uA/V    32.8 uA/V
fast     27.4 uA/V    27.1 uA/V
======== ============ ============

The row asks for k >= 30 uA/V at slow only, where start-up is longest. At fast the schematic is below
30 uA/V as well, as in blk_pump. The extracted cell has 274 fF of wiring capacitance. Most of it is
the fringe of the caps from F to B (43 fF a side), which adds to the flying cap, and the bottom
plates to the substrate (10 fF a side). Each top plate sees about 15 fF to VSS, 3 fF to VNEG and
5 fF to the other top plate.

With nb_nov driving the plates (blk_pump with the junctions above), k at
VNEG = -1.14 V and slow is 30.2 uA/V on the extracted cell against 30.7 uA/V on the schematic.
blk_pump_start at slow with three extracted pumps reaches -1.14 V in 4.40 us with BOOST high and
9.67 us with the main pump alone.

Design notes
------------

**PMOS body at VDD.** The first cut put the PMOS ground switches in the deep n-well at VDD. At tt the
top plate stayed 0.26 to 0.5 V above ground at the end of each half cycle, because the body effect
from 1.8 V of source-to-body bias left the PMOS nearly off with its gate at VNEG. This cost about a
third of the charge per transfer (local run of blk_pump at tt, VNEG -1.0 V). We moved each PMOS into
its own n-well, switched to the higher of F and VSS by two small PMOS devices. F then settles to a
few tens of mV.

**Boost pump.** With the main pump alone the ramp at slow takes 9.55 us (blk_pump_start), which
left start-up on the whole circuit above 16 us once power-on release, hold and search are added.
More capacitance on the main pump would have raised the
ripple and spur of every transfer in regulation, so the extra capacitance comes as a second pump
that is stopped once the rail is reached.

**Ground switch width.** With 20 um switches k at slow was 33.6 and 34.4 uA/V but start-up took
9.82 us, mostly because the switches are weak while VNEG is still small. At 40 um start-up took 9.32 us
and k at slow dropped to 31.5 uA/V because of the extra gate capacitance on F (both with rs = 0).

**Phantom current in the diode models.** With the kit's pw2dn and ps2dn on the wells, blk_pump in
sign-off gave k = 60 uA/V at tt and VNEG -1.14 V, with more output current than supply current,
which is impossible for this pump. ngspice divides the kit's rs by the instance area before the kit's
scale is applied, so the wells got about 1e11 S in series, and uA-level currents appeared in
voltage-source branches. The start-up run also stopped with "timestep too small" at 5 ns. Both
benches now include a generated diodes_*.inc that restores rs, and give the figures above. k at slow
and -1.14 V came out at 30.5 uA/V with the restored rs, against 31.5 uA/V with rs = 0.

**Well ties reached only through the well.** The first drawn cell matched in netgen, but signoff's
LVS refused it because the drains of xv1b, xv2b, xw1b and xw2b reached the well port only through
the well, by their guard rings. The tie strips of each well's two switches are now joined in metal2.

**Top-plate wiring.** In the first drawn cell the four middle lines ran the full width at a 0.7 um
pitch with F1 next to F2, and each top plate carried about 17 fF to VSS and 8 fF to the other top
plate. blk_pump at slow then gave k = 29.55 uA/V at VNEG = -1.14 V on the extracted cell. The
lines now stop at the last gate they serve, sit 0.9 um apart with VNEG between F1 and F2, and k
came back to 30.2 uA/V.

Bench probes after the port change
----------------------------------

When the well nodes became ports, blk_pump still probed them as inner nodes (v(xdut.n1),
v(xdut.w1)), so its stress lines failed and the pump_k_slow row gave no value in a CI run. The bench
now probes the bench-level well nets (xdut_n1, xdut_w1), and the row reads 30.4 uA/V at slow.
