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
====== ===========================================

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

Results
-------

All k figures come from blk_pump, with nb_nov driving the plates, CMP = PUMP_EN = EN = 1 and VNEG
held by a source. They were run in plain ngspice with a local copy of the pw2dn and ps2dn models with
rs = 0 (see the phantom current below). Averages are taken over 0.5 to 1.5 us. The charge per transfer
q is I_out / 40 MHz.

======== ================ ================ ================ ================
Corner   k at -1.0 V      k at -1.14 V     q at -0.6 V      q at -1.14 V
======== ================ ================ ================ ================
tt       33.0 uA/V        30.0 uA/V        891 fC           495 fC
slow     31.7 uA/V        31.5 uA/V        655 fC           378 fC
fast     29.2 uA/V        27.0 uA/V        see below        568 fC
======== ================ ================ ================ ================

More q points (fC) for the model:

======== ======= ======= ======= =======
Corner   -0.6 V  -1.0 V  -1.14 V -1.2 V
======== ======= ======= ======= =======
tt       891     659     495     423
slow     655     491     378     300
======== ======= ======= ======= =======

The start-up testbench (blk_pump_start) begins at VNEG = 0 with nb_cres and 240 kohm and pumps on
every decision. At slow, VNEG reaches -1.14 V after 9.32 us, just over the 9.3 us budget. With 20 um
ground switches it took 9.82 us.

Stress at VNEG = -1.2 V and tt: F1 to F2 peaks at 1.85 V, F1 to VNEG at 1.48 V, PMOS gate to n-well
at 1.64 V. The p-well rises 47 mV above VNEG and 0.18 V above F1 on the plate edges, which is well
short of forward conduction. The start-up case with VNEG near 0 was not measured yet, and there the
cross-coupled pair sees up to 2 x VDD.

Design notes
------------

**PMOS body at VDD.** The first cut put the PMOS ground switches in the deep n-well at VDD. At tt the
top plate stayed 0.26 to 0.5 V above ground at the end of each half cycle, because the body effect
from 1.8 V of source-to-body bias left the PMOS nearly off with its gate at VNEG. This cost about a
third of the charge per transfer (local run of blk_pump at tt, VNEG -1.0 V). We moved each PMOS into
its own n-well, switched to the higher of F and VSS by two small PMOS devices. F then settles to a
few tens of mV.

**Ground switch width.** With 20 um switches k at slow was 33.6 and 34.4 uA/V but start-up took
9.82 us, mostly because the switches are weak while VNEG is still small. At 40 um start-up takes 9.32 us
and k at slow drops to 31.5 uA/V because of the extra gate capacitance on F.

**Phantom current in the diode models.** With the kit's pw2dn and ps2dn on the wells, blk_pump in
sign-off gave k = 60 uA/V at tt and VNEG -1.14 V, with more output current than supply current,
which is impossible for this pump. The kit diode model has rs = 900e-12, divided by the instance area,
and the resulting conductance near 1e11 S leaves the matrix so badly conditioned that uA-level
currents appear in voltage-source branches. With rs = 0 in a local copy the figures above are
consistent. The sign-off start-up run also stopped with "timestep too small" at 3.6 ns, which we
think has the same cause. Until the lead decides on a fix, sign-off figures from blk_pump are not
to be trusted.
