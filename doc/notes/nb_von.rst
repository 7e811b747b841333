nb_von
======

Design
------

VON is fed from VDD through 68 kohm and held up by a 14 pF MIM reservoir (four 30 x 30 um units of
m3_2 over m3_1). The arm drivers take no DC current from VON, so at low supply VON sits at VDD.
A knee of three diode-connected nfet_01v8 (10 um / 0.5 um each) starts to conduct near 1.6 V at
85 C and near 1.9 V cold. Above the knee the 68 kohm drops the difference, so VON stays close to
VDD at 1.62 V for insertion loss and is held about 0.1 V below VDD at 1.98 V for stress.

Two low-Vt PMOS diodes handle the supply edges. One from VDD to VON lets VON follow a fast supply
ramp, which the 68 kohm alone would trail by a volt after 2 us. The other from VON to VDD empties
the reservoir into VDD when the supply falls. There is no feedback amplifier, so there is no loop to
check for stability.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 V to 1.98 V
   * - VSS
     - ground
     -
   * - VON
     - output
     - on-level for the five level shifters

Results
-------

These come from blk_von in signoff/blocks.toml (``signoff sim``) (DC sweep of VDD, schematic).
The slow row at 85 C is a plain ngspice copy of the slow run at 85 C, because the insertion loss row
is held there too.

.. list-table::
   :header-rows: 1

   * - Corner
     - VON at 1.62 V
     - VON at 1.8 V
     - VON at 1.98 V
     - Loss at 1.62 V
     - IDD at 1.8 V
   * - tt
     - 1.613 V
     - 1.777 V
     - 1.919 V
     - 0.42 %
     - 0.33 uA
   * - slow
     - 1.620 V
     - 1.798 V
     - 1.969 V
     - 0.02 %
     - 0.03 uA
   * - slow, 85 C
     - 1.601 V
     - 1.751 V
     - 1.878 V
     - 1.20 %
     - 0.62 uA
   * - fast
     - 1.598 V
     - 1.748 V
     - 1.878 V
     - 1.34 %
     - 1.24 uA

The fast corner is the one that counts for stress. The block draws 2.6 uA there at 1.98 V.

Stale VON after a supply drop
-----------------------------

The first design was a plain 0.982 divider of about 3.8 Mohm. When VDD fell, the reservoir could
only discharge into VDD through the 68 kohm top resistor, while the shifter latch nodes fell with
the supply. An arm commanded off then had its shifter's output PMOS pulled on by the stale VON, and
its gate rose to 0.37 V at fast. This was the likely cause of the 1376 ns of arm overlap in the top
bench. The PMOS diode from VON to VDD fixes it. benches/blk_von_drop.sp drops VDD to 0 in 1 us,
holds it for 1 us and ramps back, with one shifter holding a series arm's gate network off.

.. list-table::
   :header-rows: 1

   * - Corner
     - VON after 1 us at ground
     - Largest off gate
   * - tt
     - 0.101 V
     - 0.09 mV
   * - slow
     - 0.206 V
     - 0.08 mV
   * - fast
     - 0.019 V
     - 0.11 mV

A plain ngspice copy of the same sequence with the old divider gave 0.28 V of VON and 0.30 V on
the shifter output at fast.

On-level too high at 1.98 V
---------------------------

With a linear divider the on gate sat at 1.944 V at fast, and the RF swing took the raw peak in the
h3 bench to 2.005 V. A linear ratio cannot meet both ends, since 2 % of loss at 1.62 V allows no
more than about 0.04 V of drop at 1.98 V. The diode knee gives about 0.1 V of drop at fast and
1.98 V, and under 0.02 V at slow and 1.62 V. The h3 bench now gives 1.91 V at fast.

VON lagging the supply ramp
---------------------------

On a 2 us supply ramp the clamp's shifter could not turn the clamp on until VON was up, and VON
trailed VDD by a volt through the 68 kohm. The low-Vt diode from VDD keeps it within about 0.4 V.
It leaks into the knee at ff and 85 C, which moved VON at 1.98 V up by 17 mV, so the knee devices
were widened from 8 um to 10 um to take it back.

A throw change still pulls VON down by 0.43 V to 0.57 V (blk_ls over the five corners), and the arm
gates take 260 ns to 810 ns to reach 90 % of their swing.

Drawable reservoir
------------------

The reservoir stacked cap_mim_m3_2 over cap_mim_m3_1 with both top plates at VON, which would have
needed met4 at VON for one device and at VSS for the other, the fault first found in nb_cres. The
upper device is now turned over so that met4, its bottom plate, is VON for both, and met5 is VSS.
The capacitance is unchanged.
