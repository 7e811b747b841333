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
has rs = 0 (/tmp/nb_pump/cl6.sp and clm.sp, plain ngspice at tt). Every block that puts pw2dn or
ps2dn on a node with a MOS device is affected, so the lead should decide on a project-wide fix.
