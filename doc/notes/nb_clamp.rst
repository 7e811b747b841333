nb_clamp
========

The clamp is one nfet_g5v0d10v5 (20 um / 0.5 um) from VNEG to VSS. Its source and body are both on
VNEG, in a p-well over a deep n-well tied to VDD, which is why the cell has a VDD port. The gate G
comes from a level shifter that swings from VNEG (off) to VDD (on). The device is thick-oxide because
its gate-to-source voltage reaches VDD + 1.2 V when it turns on.

Ports
-----

====== ===========================================
Port   Function
====== ===========================================
VNEG   rail (source and body)
VSS    ground (drain)
G      gate, VNEG = off, VDD = on
VDD    deep n-well bias
====== ===========================================

Results
-------

The testbench (blk_clamp) starts VNEG at -1.2 V on nb_cres with 240 kohm, steps G from -1.2 V to VDD
at 100 ns, and measures the time to 1 mV. A second instance holds VNEG at -1.2 V with G on VNEG for
the off leakage.

======== =================== ======================== =======================
Corner   settle to 1 mV (us) drain leakage, off (nA)  VNEG source current (nA)
======== =================== ======================== =======================
tt       0.21                0.007                    2083
slow     0.24                0.0004                   2695
fast     0.18                0.42                     2688
======== =================== ======================== =======================

The drain leakage meets the 0.1 uA limit by a wide margin. The current in the VNEG source is not a
real leakage (see below).

Phantom current from the well diode
-----------------------------------

The first leakage run showed about 2.1 uA in the VNEG source while the clamp drain carried pA and the
pw2dn diode itself reported 3 pA. We traced it to the kit's pw2dn model. Its series resistance
rs = 900e-12 is divided by the instance area, which gives an internal conductance near 1e11 S, and the
matrix is then so badly conditioned that about 4.7 uA at -1.2 V appears in the source branch. The
figure changes sign with the KLU solver (-20 uA), and it disappears when a local copy of the model
has rs = 0 (plain ngspice copies of the bench at tt, not kept). Every block that puts pw2dn or
ps2dn on a node with a MOS device is affected. The project-wide fix restores rs in every bench
(doc/notes/kit_diodes.rst), and blk_clamp includes it.

Rail lifted during the supply ramp
----------------------------------

The top bench gave 10.08 mV (tt) and 11.08 mV (fast) of VNEG while the supply ramps with EN low,
against a 10 mV limit. The p-well to deep n-well junctions on VNEG carry displacement current as
the deep n-well rises with VDD, and VNEG floats up on the reservoir until the clamp turns on. The
clamp's gate comes from a level shifter whose output stage runs from VON, and VON trailed the
supply by a volt through nb_von's 68 kohm. The clamp therefore turned on only near 1.6 V of supply.

benches/blk_clamp_ramp.sp repeats the 2 us ramp on nb_clamp, its shifter, the four arm shifters,
nb_von and nb_cres, with the clamp commanded on as the logic's reset does. Its figures are from
blk_clamp_ramp in signoff/cases.toml (``signoff sim``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak VNEG, without the follower
     - Peak VNEG, with the follower
     - Supply at 1 V of clamp drive, with the follower
   * - tt
     - 4.44 mV
     - 3.76 mV
     - 1.45 V
   * - slow
     -
     - 4.36 mV
     - 1.62 V
   * - fast
     - 3.58 mV
     - 2.93 mV
     - 1.28 V

The fix so far is in nb_von (a low-Vt diode lets VON follow the ramp), and it moves the clamp's
turn-on earlier. It does not load VNEG in regulation. The bench holds only the wells of these
blocks, so it reads less than half of the top bench's figure, and the top bench must be run again
to see whether 10 mV is now met. The shifter's output PMOS is thick-oxide and needs about 1 V of
VON before it conducts, which sets how early the clamp can turn on.
