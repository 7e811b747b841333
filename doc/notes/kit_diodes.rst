Kit diodes in transient runs
============================

Series resistance of the well diodes
------------------------------------

A 420 um2 pw2dn junction, reverse biased on a floating 150 pF node, moved that node by several volts
in 10 us (benches/blk_well_diode.sp, ``signoff sim signoff/cases.toml blk_well_diode``: a drift of
6.9 uA at tt and 9.8 uA at fast, of the opposite sign with a 1 ns step limit). The same node with the
diode removed held -1.200 V. The cause is the kit's rs of the level-3 diode models, which ngspice 45
divides by the instance area before the kit's ``.option scale=1.0u`` is applied. A 420 um2 junction
then gets 2e-12 ohm, or about 1e11 S, in series with a femtofarad junction, and the solution is
numerically meaningless. With ``.option scale=1`` and the same area given in square metres the node
holds.

The benches therefore include a generated ``.control`` block (tools/diode_rs.tcl, one file a bench
hierarchy under benches/diodes_*.inc) that multiplies each kit diode model's rs by 1e12 through
``altermod``. That restores the resistance that the kit intends, 2.1 ohm for the 420 um2 junction.
Areas, perimeters and every other parameter stay the kit's. The well-diode bench prints the drift
without this block, so the defect stays visible.

Body diodes of the switch
-------------------------

With the rs restored, every transient that contained the shunt arms still stopped with "timestep
too small" near 70 ns of the supply ramp, at the internal node of a diode_pw2nd_05v5 body diode
(a trial deck with four level shifters, the on-level and nb_spdt, not kept). Removing only the shunt
arms' pw2nd diodes let the run finish, and so did 600 um shunt devices. Extra node capacitance
(``cshunt`` up to 1e-13) and tighter tolerances did not help in the whole circuit. Model parameter
changes other than rs made no difference through ``altermod``.

The body diode is the n+ to p-well junction of a 2 x 2 um diffusion tied to the gate. It is now
simulated through the junctions of an nfet_01v8 with drain, gate and source tied to the arm gate and
its body in the well (2 um2 a side, so the same 4 um2 of n+). BSIM4's junction model converges where
the level-3 diode did not. The switch bench then gave 0.73 dB IL and 58.7 dB isolation at 1.9 GHz at
tt, and the off wells sat at -0.99 V, close to the earlier hand runs with rs set to zero.

The stand-in against the kit diode
----------------------------------

benches/blk_body_diode.sp puts the stand-in and a 2 x 2 um diode_pw2nd_05v5 (area 4, perimeter 8,
rs restored) side by side and sweeps the p-well from -1.2 V to 0.7 V against the n+ side. At tt
(``signoff sim`` of the block configuration, bench blk_body_diode) the stand-in gives:

=============================== ========== ==========
Figure                          Kit diode  Stand-in
=============================== ========== ==========
forward current at 0.6 V, 27 C  0.685 uA   1.11 x
forward current at 0.6 V, 85 C  15.1 uA    1.14 x
reverse current at 1.2 V, 27 C  1.21 pA    1.99 x
reverse current at 1.2 V, 85 C  6.10 pA    1.28 x
capacitance at 0 V              5.69 fF    1.08 x
capacitance at 1.2 V reverse    3.81 fF    1.09 x
=============================== ========== ==========

The stand-in conducts about 12 % more in forward bias and has 8 % more capacitance, which includes
the small gate over its channel. Its reverse current is twice the diode's, but at picoamperes it is
far below the well's other leakage. The off bias of the wells and the arm's capacitance are set by
these figures within about 10 %, so the stand-in is kept.

One more try of the kit diode
-----------------------------

With diode_pw2nd_05v5 (area 4, perimeter 8, rs restored) in place of the stand-in in every arm, the h3
bench at tt ran to its end and gave the same figures as the stand-in (-69.0 dBc, raw peak 1.83 V).
The first 3 us of the top bench, the supply ramp with EN low, still stopped at 0.705 us with
"timestep too small" at a shunt arm's well (xa.xspdt.xsh1.b2). The failure comes with the supply
ramp, which the h3 bench does not have, and was not traced further. These runs were made on copies
of the project outside the repository, and the stand-in stays.
