Design review
=============

The first plan was reviewed before any design work, and a second reading of the plan added four
cases. Each row gives the failing case, how serious it is, what was done, and the run or row that
shows it. Results are quoted from the run named in the last column, on the schematic.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, result
   * - 1
     - One decision fired both flying caps. Ripple at fast (11 to 13 mV) and start-up at slow (20 to
       22 us) could not both close.
     - blocks ripple or start-up
     - One plate swap a decision on each CLK edge (40 M/s), reservoir 150 pF, k >= 30 uA/V at slow.
     - rail.ripple_mv and rail.t_good_us at every corner. Not measured in CI (the rail bench times out, listed). Development run at tt: 7.1 mV, 11.1 us. At slow the top bench's rail was not settled 14.5 us after EN (listed under function).
   * - 2
     - After a throw change the newly-on arm's wells stay near VNEG, so gate to body reaches VDD +
       0.5 V for milliseconds.
     - breaks stress
     - A small nfet_01v8 from each well to its device's source, gated by that device's gate.
     - top.vmax_v with SEL toggled in regulation. 1.80 V tt, 1.62 V slow, 1.9801 V fast, the last on the supply column (listed).
   * - 3
     - VREF pulls VNEG positive through the divider while the clamp's shifter has no supply.
     - breaks rail_off
     - Leg switch at the divider's top, VSS unless DIV_ON (nb_div).
     - top.rail_off_mv from the supply ramp on. 10.08 mV tt, 9.53 mV slow, 11.08 mV fast, still open: the deep n-well junctions lift VNEG during the ramp before the clamp works (listed).
   * - 4
     - No power-on reset. With EN tied high the flops start arbitrary, so arms can overlap and RDY
       can start high.
     - breaks no_overlap and cal_first
     - nb_por, reset = EN and POR_OK, second top run with EN tied to VDD.
     - top.arm_overlap_ns and top.good_after_cal_ns, run 2. Overlap 0 ns at tt and slow, 1376 ns at fast (listed). good_after_cal 893, 1561 and 645 ns.
   * - 5
     - Pump devices see 2 VDD - abs(VNEG), up to 3.96 V, and a PMOS drain in the shared deep n-well
       can forward bias.
     - breaks stress
     - All pump switches g5v0d10v5. NMOS p-wells switched to the lower of F and VNEG. The PMOS now
       sit in their own n-wells switched to the higher of F and VSS, outside the deep n-well (see
       row A5).
     - benches/blk_pump.sp and top.vpeak_v. k 31.5 uA/V at slow and -1.14 V (helper runs with the rs fix). The top stress columns hold the switch devices and the supply, not the pump's g5v0d10v5 devices.
   * - 6
     - A 2 ns gap between the plates refills a flying node and wastes 20 to 60 % of the charge.
     - blocks start-up at slow
     - Plates in exact antiphase from one toggle, non-overlap inside each plate driver.
     - benches/blk_nov.sp (plate skew 6 to 395 ps), benches/blk_pump.sp (k at slow).
   * - 7
     - Comparator kickback is common mode when both inputs are grounded, so the trim never sees it.
     - blocks mean rail
     - INN replica of the tap's impedance (400 kohm and 3 pF) in nb_div. Calibration grounds the
       divider's top with VNEG clamped.
     - benches/blk_comp.sp: 6 fC a decision, 11 mV on INP but 0.35 mV between the inputs at tt.
       rail.rail_mean_v over mismatch. Not measured over mismatch in CI (listed). Top bench at tt: mean -1.1974 V.
   * - 8
     - The comparator's input pair sees 1.983 V when TAP sits below ground at fast.
     - breaks stress
     - Thick-oxide input pair and NMOS-only switches at INP.
     - benches/blk_comp.sp: 1.70 V on the pair at tt. The reset switches still reach 2.04 V for
       tens of picoseconds at fast (open, listed).
   * - 9
     - RF stress on the on arm at +10 dBm, and a 1 ns stress window that cannot see it.
     - breaks stress_rf
     - h3.vmax_v is the raw peak. nb_von keeps the on level at 0.982 VDD (1.944 V at 1.98 V). Body
       switches tie the on wells to their sources.
     - h3.vmax_v at every corner. 1.83 V tt, 1.66 V slow, 2.005 V fast (listed).
   * - 10
     - A plain 5-step search leaves up to 1 LSB, and the VREF source drop is not trimmed: 24.5 of
       25 mV.
     - costs mean-rail margin
     - Rounding by a half-LSB branch that CAL switches in, divider at 1 uA.
     - benches/blk_comp.sp: CAL step 0.49 LSB. rail.rail_mean_v. Not measured in CI (the rail bench times out, listed). Development run at tt: 7.1 mV, 11.1 us. At slow the top bench's rail was not settled 14.5 us after EN (listed under function).0
   * - 11
     - pump_edges_off counted the edge that stops the pump.
     - false failure
     - The toggle makes no stopping edge. The figure counts edges later than 10 ns after EN falls.
     - top.pump_edges_off. Not measured in CI (the rail bench times out, listed). Development run at tt: 7.1 mV, 11.1 us. At slow the top bench's rail was not settled 14.5 us after EN (listed under function).1
   * - 12
     - CI time of the rail bench, 21 runs of two start-ups.
     - costs CI time
     - Mid-code run starts from VNEG = -1.2 V for 8 us.
     - CI wall time in the README. Not measured in CI (the rail bench times out, listed). Development run at tt: 7.1 mV, 11.1 us. At slow the top bench's rail was not settled 14.5 us after EN (listed under function).2
   * - 13
     - The supply-current row misses the logic, which runs as co-simulation.
     - costs current margin
     - Separate ivdd bench at tt. Its row stays pending until the flow's netlist runs on the kit's
       cells.
     - ivdd.ivdd_ua. Not measured in CI (the rail bench times out, listed). Development run at tt: 7.1 mV, 11.1 us. At slow the top bench's rail was not settled 14.5 us after EN (listed under function).3

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, result
   * - C1
     - On a 1 ms supply ramp an RC power-on reset releases near 1 V, and the trim is set where the
       comparator has no headroom.
     - breaks mean rail
     - nb_por compares 5/13 of VDD with VREF, then a 1 us delay.
     - benches/blk_por.sp on a 1 ms ramp: release at 1.568, 1.572 and 1.568 V (tt, slow, fast),
       1.558 to 1.589 V over eight samples at slow.
   * - C2
     - A 100 ns EN-low pulse starts calibration on a rail that is still discharging.
     - breaks mean rail
     - The logic holds the clamp on and the arms off for 2 us after every reset, before the search.
       The clamp reaches 1 mV within 0.24 us at slow.
     - benches/blk_clamp.sp, and the top bench's 100 ns EN pulse with a second window. clamp_settle in signoff/cases.toml: 0.24 us at slow. The EN pulse is not in the top bench yet (listed as top_en_pulse).
   * - C3
     - The trim is set once, and its input-referred size moves with supply and temperature.
     - costs mean rail
     - None yet. A sample with -16 mV offset, trimmed at slow, leaves about +6 mV at fast, from
       the trip lines of benches/blk_comp.sp. The LSB moves from 1.12 mV (slow) to 1.85 mV (fast).
     - Listed in signoff/pending as comp_trim_drift.
   * - C4
     - The decision at DONE can read 0 with the rail at 0 V and raise RDY at once.
     - breaks cal_first
     - The logic ignores four decisions after DONE. good_after_cal_ns is RDY's rise less the later
       of DONE and VNEG's entry into +-5 %.
     - top.good_after_cal_ns. 893 ns tt, 1561 ns slow, 645 ns fast.

Changes made while building
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Case
     - Severity
     - Change
     - Covered by, result
   * - A1
     - The search must round, and the comparator has no other way to shift by half an LSB.
     - costs mean rail
     - nb_comp gets a CAL input that switches in a half-unit trim branch during the search.
     - benches/blk_comp.sp: 0.49 LSB at every corner.
   * - A2
     - The INN replica and the leg switch's inverter live with the divider.
     - none
     - nb_div ports are VDD VSS VREF DIV_ON TAP INN VNEG.
     - benches/blk_div.sp: 2.2 mV at the rail, 1.0 uA at tt.
   * - A3
     - The clamp's p-well at VNEG needs a deep n-well at VDD.
     - none
     - nb_clamp ports are VNEG VSS G VDD.
     - benches/blk_clamp.sp: 0.42 nA off at fast.
   * - A4
     - The level detector of C1 needs a reference.
     - none
     - nb_por ports are VDD VSS VREF POR_OK. Its comparator pair is pfet_01v8_lvt, because
       pfet_01v8 had no headroom at 1.6 V and -40 C.
     - benches/blk_por.sp.
   * - A5
     - With the pump PMOS in the VDD deep n-well the top plate stayed 0.26 to 0.5 V above ground
       and k fell to 28 uA/V.
     - blocks start-up
     - Each PMOS in its own n-well switched to the higher of its plate and VSS.
     - benches/blk_pump.sp: k 31.5 uA/V at slow and -1.14 V.
   * - A6
     - The kit's diode models lose their series resistance scaling in ngspice, and the pw2nd body
       diode stops the transient.
     - blocks every transient
     - rs restored by a generated altermod block, body diode simulated through an nfet_01v8
       junction (doc/notes/kit_diodes.rst).
     - benches/blk_well_diode.sp prints the drift without the fix.
   * - A7
     - The top bench's second case ran after a reset, which reloaded the kit's diode models and left
       d_cosim without ports, so the logic stood still.
     - blocks the top bench
     - One transient: after the disable the supply goes down for 1 us and ramps again with EN tied
       to it (doc/notes/logic_bridges.rst).
     - top bench at every corner: both RDY rises measured.
   * - A8
     - The rail bench needs 10 to 15 CPU-minutes a run, and its rows ask for 21 runs.
     - costs CI time
     - The bench times out after a minute in CI and its rows are listed, with figures from a
       development run at tt, until the bench is made cheaper.
     - signoff/pending.
