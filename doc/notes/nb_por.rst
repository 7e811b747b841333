nb_por design notes
===================

nb_por compares 5/13 of VDD with VREF in a small PMOS-pair comparator, then holds the release for
about 1 us in a res_high_po and MIM delay ahead of a Schmitt stage. While the comparator reads low,
an NMOS holds the delay node at ground, so the delay always starts from zero. It replaced the RC delay of the
first plan, which on a 1 ms supply ramp released as soon as the gates worked.

Early release below 1.1 V
-------------------------

The first cut had a plain inverter after the comparator. On the 1 ms ramp (benches/blk_por.sp,
``signoff sim`` of blk_por at tt) POR_OK rose at 0.91 V. Below about 1.1 V
the comparator's NMOS mirror is off, so its output floats near 0.4 VDD, and the inverter read that
as high. A hard-skewed inverter fixed the low end but moved the release by up to 40 mV, because the
comparator output then had to swing almost to VDD. The fix is a second gain stage made of an NMOS
sink twice the mirror's size against a load equal to the tail. Below 1.1 V the load wins, and near
the threshold the stage flips just past balance.

No headroom at slow
-------------------

With pfet_01v8 in the input pair the slow corner (ss, -40 C) never released on a ramp to 1.62 V.
The inputs sit at 0.6 V, and the pair's threshold plus the tail's drop left nothing at 1.6 V. The
pair is now pfet_01v8_lvt. The same bench then gave 1.568, 1.572 and 1.568 V at tt, slow and fast,
and 1.558 to 1.589 V over eight mismatch samples at slow (sigma 12 mV at the supply).

Release held by stored charge after a brown-out
-----------------------------------------------

With VDD falling from 1.8 V to 0 in 1 us, then 1 us at ground and the 1 ms ramp
(benches/blk_por_brown.sp), nothing discharged the delay node. It kept 1.20 V, and POR_OK rose
with the supply at 0.50 V (tt) and stayed up until the comparator woke near 0.8 V. The comparator
output and the Schmitt output kept their old states in the same way, and the comparator's gain
stage reads low only above about 0.9 V.

Three devices fix it. Long native NMOS diodes from the comparator output and the delay node into
VDD drain both to about 0.2 V within the microsecond at ground. A low-Vt PMOS, gated by the delay
node, pulls the Schmitt output high from about 0.55 V of supply, before the comparator works. The
reset NMOS on the delay node then takes over once the comparator reads low. A native diode on the
comparator's internal node was tried too and dropped, because at ff and 85 C its leakage toward
VDD held the comparator high and released at 0.59 V.

The figures below are from blk_por_brown in signoff/cases.toml (``signoff sim``, schematic).
POR_OK is taken at the block's port between 0.6 and 1.5 V of the new ramp. The sc_hd buffer on
the bench keeps its own state below about 0.7 V of supply, which is outside this block.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay node after 1 us at ground
     - Largest POR_OK, 0.6 to 1.5 V
     - Release on the new ramp
   * - tt
     - 0.152 V
     - 0.01 mV
     - 1.567 V
   * - slow
     - 0.236 V
     - 0.08 mV
     - 1.568 V
   * - fast
     - 0.076 V
     - 0.45 mV
     - 1.565 V

Slow release after a fast ramp
------------------------------

After a 0.2 us supply ramp the release came 2.57 us (tt), 4.26 us (slow) and 1.81 us (fast)
after the ramp ended, against the intended 1 us. At slow the supply is only 60 mV above the
trip point, so the divider tap is only 22 mV past VREF and the comparator took 1.8 us. The
delay itself was 600 kohm with 3 pF, which is 2.6 us to the Schmitt threshold with cold, high
resistors. We halved the delay capacitor and doubled the comparator's tail and load currents
(both now l=10), which keeps their ratio and so the trip point. The release after the fast ramp
is now 1.84 us (tt), 3.08 us (slow) and 1.33 us (fast). The rest at slow is the comparator at
22 mV of overdrive. Supply current on blk_por went from 1.51 uA to 2.51 uA at tt (4.54 uA at
fast), and the release on the 1 ms ramp is 1.567, 1.568 and 1.565 V at tt, slow and fast.
