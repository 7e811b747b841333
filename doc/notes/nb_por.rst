nb_por design notes
===================

nb_por compares 5/13 of VDD with VREF in a small PMOS-pair comparator, then holds the release for
about 1 us in a res_high_po and MIM delay ahead of a Schmitt stage. It replaced the RC delay of the
first plan, which on a 1 ms supply ramp released as soon as the gates worked.

Early release below 1.1 V
-------------------------

The first cut had a plain inverter after the comparator. On the 1 ms ramp (benches/blk_por.sp,
``signoff sim build/dev/lead.toml blk_por --corner tt``) POR_OK rose at 0.91 V. Below about 1.1 V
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
