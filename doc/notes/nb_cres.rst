nb_cres
=======

The reservoir on VNEG is a stack of both MIM layers over the same area. Each layer has 42 units of
30 x 30 um (the largest unit the kit allows), and cap_mim_m3_2 sits directly over cap_mim_m3_1, so the
area of 42 units gives the capacitance of 84. The kit's m= is used on the two devices.

Ports
-----

====== =========================
Port   Function
====== =========================
VNEG   top plates, the rail
VSS    bottom plates
====== =========================

Results
-------

The testbench (blk_cres) charges the reservoir with 10 uA for 1 us and reads the voltage.

======== ========
Corner   C (pF)
======== ========
tt       152.8
slow     171.4
fast     135.1
======== ========

Note that both plates are modelled without parasitics, because the kit model has none. The bottom
plate of m3_1 is met3 over the substrate, so VSS is the right side for it.

Drawable stack
--------------

The first netlist had both devices with their top plate at VNEG. The top plate of cap_mim_m3_1 is
reached through met4, and met4 is also the bottom plate of cap_mim_m3_2, so met4 would have had to be
VNEG for one device and VSS for the other, which cannot be drawn. The upper device is now turned over:
its bottom plate (met4) is VNEG, shared with the lower device's top plate, and its top plate (met5) is
VSS. The capacitance is unchanged.
