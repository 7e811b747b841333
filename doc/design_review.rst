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
     - rail.ripple_mv and rail.t_good_us at every corner over six samples (rows D1 and D2).
   * - 2
     - After a throw change the newly-on arm's wells stay near VNEG, so gate to body reaches VDD +
       0.5 V for milliseconds.
     - breaks stress
     - A small nfet_01v8 from each well to its device's source, gated by that device's gate.
     - top.vmax_v with SEL toggled in regulation (row D13).
   * - 3
     - VREF pulls VNEG positive through the divider while the clamp's shifter has no supply.
     - breaks rail_off
     - Leg switch at the divider's top, VSS unless DIV_ON (nb_div).
     - top.rail_off_mv from the supply ramp on (row D12, still open).
   * - 4
     - No power-on reset. With EN tied high the flops start arbitrary, so arms can overlap and RDY
       can start high.
     - breaks no_overlap and cal_first
     - nb_por, reset = EN and POR_OK, second top run with EN tied to VDD.
     - top.arm_overlap_ns and top.good_after_cal_ns, run 2 (rows D5 and D6).
   * - 5
     - Pump devices see 2 VDD - abs(VNEG), up to 3.96 V, and a PMOS drain in the shared deep n-well
       can forward bias.
     - breaks stress
     - All pump switches g5v0d10v5. NMOS p-wells switched to the lower of F and VNEG. The PMOS now
       sit in their own n-wells switched to the higher of F and VSS, outside the deep n-well (see
       row A5).
     - benches/blk_pump.sp and top.vpeak_v. k 30.5 uA/V at slow and -1.14 V with the diode rs restored (blk_pump, pump_k_slow in signoff/cases.toml). The top stress columns hold the switch devices and the supply, not the pump's g5v0d10v5 devices.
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
       rail.rail_mean_v over six samples at every corner (row D1).
   * - 8
     - The comparator's input pair sees 1.983 V when TAP sits below ground at fast.
     - breaks stress
     - Thick-oxide input pair and NMOS-only switches at INP.
     - benches/blk_comp.sp: 1.70 V on the pair at tt. The inner nodes are still open (row D15).
   * - 9
     - RF stress on the on arm at +10 dBm, and a 1 ns stress window that cannot see it.
     - breaks stress_rf
     - h3.vmax_v is the raw peak. nb_von keeps the on level at 0.982 VDD (1.944 V at 1.98 V). Body
       switches tie the on wells to their sources.
     - h3.vmax_v at every corner (row D14).
   * - 10
     - A plain 5-step search leaves up to 1 LSB, and the VREF source drop is not trimmed: 24.5 of
       25 mV.
     - costs mean-rail margin
     - Rounding by a half-LSB branch that CAL switches in, divider at 1 uA.
     - benches/blk_comp.sp: CAL step 0.49 LSB. rail.rail_mean_v at every corner over six samples
       (see row D1).
   * - 11
     - pump_edges_off counted the edge that stops the pump.
     - false failure
     - The toggle makes no stopping edge. The figure counts edges later than 10 ns after EN falls.
     - top.pump_edges_off (see row D11).
   * - 12
     - CI time of the rail bench, 21 runs of two start-ups.
     - costs CI time
     - Mid-code run starts from VNEG = -1.2 V for 8 us.
     - CI wall time in the README (see row D3).
   * - 13
     - The supply-current row misses the logic, which runs as co-simulation.
     - costs current margin
     - Separate ivdd bench at tt. Its row stays pending until the flow's netlist runs on the kit's
       cells.
     - ivdd.ivdd_ua. The logic still runs as co-simulation and draws nothing there (listed as
       ivdd_logic).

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
     - benches/blk_pump.sp: k 30.5 uA/V at slow and -1.14 V (31.5 before the diode rs was restored).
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
     - Superseded by rows D1 and D3: the bench is now 18.5 us long and every run finishes.
     - rail rows in CI.

Corners, mismatch and the drawn core
------------------------------------

These cases were measured on the design as it stood with the whole circuit running at tt only. The
figures are from the schematic unless a row says extracted, and CI figures are from the last
``make test`` run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, result
   * - D1
     - The rail rows never had a figure. The bench's ``reset`` before the mid-code run stopped
       d_cosim, and a one-minute time-out stopped every run.
     - blocks rail rows
     - One transient: after the 2 us window at 14.5 us the wrapper (benches/bench_ctrl.sv) holds
       the trim at mid code, and a 1 us window at 17.5 us reads the rail there. The rail, ivdd and top
       benches share benches/namib_bench.inc. The time-out is 60 minutes.
     - rail rows in CI at every corner over six samples: mean -1.2174 to -1.2054 V, ripple at most
       8.28 mV (fast), start-up at most 10.66 us (slow), pre-trim error up to 46 mV. A 2 us window
       and a 10 us window in one run at tt agreed: -1.1970 V both, ripple 4.70 and 5.25 mV
       (development run with the boost plates tied low).
   * - D2
     - Start-up at slow took about 16.7 us from EN, against the 13.3 us budget.
     - costs start-up margin
     - A second nb_pump that swaps with the first from loop closure until RDY (BOOST from
       namib_ctrl, plates B3 and B4 from nb_nov). nb_por releases faster after a quick ramp
       (4.26 to 3.08 us at slow).
     - boost_start in signoff/cases.toml: 4.17 us at slow against 9.34 us for one pump.
       rail.t_good_us in CI: 9.96 to 10.66 us at slow, 7.1 to 7.2 us at tt, 6.0 us at fast.
   * - D3
     - A whole-circuit run costs about 20 CPU-seconds a simulated microsecond.
     - costs CI time
     - The bench length is the lever: the rail bench is 18.5 us with both cases, the ivdd bench
       14 us. A 16.5 us rail bench put its window before RDY at slow, while the boost pump still
       ran, and was undone.
     - CI wall time in the README.
   * - D4
     - Comparator offset sigma 5.2 to 6.3 mV at tt, a trim range of only 17 to 18 mV at slow, and
       a code set at slow that drifts at fast because the segment LSB scales with n kT/q.
     - costs mean rail
     - None landed. Three attempts are recorded in doc/notes/nb_comp.rst: a resistor-ratio trim at
       the INN replica (settles through 1.2 us, far too slow for the search), a ratiometric trim
       pair (LSB still moves 3.5 to 6 % from slow to fast, 2 uA from VREF), and a larger pair with
       doubled segments (range at slow fell to 15 mV).
     - comp_range_lo, comp_range_hi and comp_trim_drift in signoff/cases.toml, listed. Range 17.9
       and 16.7 mV at slow, drift residual -2.6 to -7.7 mV at TAP.
   * - D5
     - nb_por kept its delay charge when VDD fell, so POR_OK rose at 0.5 V on the next ramp.
     - breaks no_overlap and cal_first
     - Native diodes drain the delay and comparator nodes into VDD, a low-Vt PMOS resets the
       Schmitt stage, and an NMOS holds the delay node while the comparator reads low.
     - por_brownout and por_brown_release in signoff/cases.toml: at most 0.45 mV, release 1.565
       to 1.568 V. Planted fault tests/faults/por_no_discharge.patch is caught by por_brownout.
   * - D6
     - VON held 0.98 V after VDD fell, so an arm commanded off had its gate at 0.37 V (fast).
     - breaks no_overlap
     - nb_von: a three-diode knee, a low-Vt PMOS that empties VON into VDD when the supply falls,
       and a ramp follower.
     - off_gate_drop in signoff/cases.toml: 0.04 to 0.08 mV. top.arm_overlap_ns in CI: 0 at every
       corner.
   * - D7
     - IL at slow and 85 C was 0.99 dB with no series resistance from ANT to the throws.
     - costs IL margin
     - met4 straps in the arms (0.64 ohm at ANT and RF, 0.1 ohm between devices), each arm's deep
       n-well fed through 50 kohm, series devices 600 to 750 um.
     - switch.il_1g9_db 0.80 dB at slow and 85 C, isolation 41.8 to 44.6 dB. A series arm now
       pulls 9 pC into VNEG when it turns off (7 pC before).
   * - D8
     - nb_cres put met4 at VNEG for one MIM layer and at VSS for the other, which cannot be drawn.
       nb_von's reservoir had the same stack.
     - blocks layout
     - The cap_mim_m3_2 devices are turned over, so that met4 is the shared plate.
     - reservoir in signoff/blocks.toml.
   * - D9
     - The pump block benches stopped at 5 ns, block figures came from an uncommitted
       configuration, and this table had damaged cells.
     - costs review
     - Every block bench runs from signoff/cases.toml (own rows) or signoff/blocks.toml (printed
       figures). Table repaired.
     - Both configurations in CI.
   * - D10
     - The nfet junction that stands in for the body diode had not been compared with
       diode_pw2nd_05v5.
     - costs confidence in the switch
     - benches/blk_body_diode.sp compares them. The kit diode was tried once more in the arms.
     - Forward current 1.11 to 1.14 times the kit diode's, capacitance 1.08 to 1.09 times. The kit
       diode still stops the top bench at 0.705 us on the supply ramp (doc/notes/kit_diodes.rst).
   * - D11
     - Plate edges with EN low: 1 to 2 on the supply ramp.
     - breaks pump_off
     - With EN low nothing drove the toggle flop, and large time steps flipped it. EN now holds the
       flop at Q = 0. The top bench also counted a parked plate as an edge when the supply fell
       through 1.2 V, so a step now counts only when the supply is up at both ends.
     - nov_power_edges in signoff/cases.toml: 0. top.pump_edges_off in CI: 0 at every corner.
   * - D12
     - VNEG moves while the IP is held off. On a supply fall with EN low, the plates that nb_nov
       parked at VDD pulled their flying caps below VSS, and the pumps' output switches dumped that
       into VNEG (-15 mV at fast). On the first ramp VNEG rises instead: at tt it reaches +10.8 mV
       at 1.4 us (VDD 1.26 V), because the deep n-wells under the VNEG p-wells couple the ramp into
       the rail and the thick-oxide clamp, whose gate follows the supply, conducts only from about
       1.3 V of supply.
     - breaks rail_off
     - Three attempts. The VON ramp follower lets the clamp turn on earlier (first ramp 9.8 mV at
       fast, development run). nb_nov now parks all four plates at VSS while the pump is disabled,
       which took the supply fall from -15.4 to -4.7 mV (development deck at fast). Tying the
       shifters' and clamp's deep n-wells to VSS was tried on the schematic only: it took the first
       ramp at fast from 9.72 to 7.24 mV, but the drawn shifter keeps its pull-up PMOS in the same
       deep n-well, so it was not carried into the layout. The first ramp at tt stays above 10 mV.
     - top.rail_off_mv in CI: 11.26, 13.11 and 8.96 mV at tt, slow and fast (was 14.96, 14.15 and
       15.70), listed in signoff/pending.
   * - D13
     - At fast the supply pin rose 0.1 mV above 1.98 V for about 3 ns when the arms turned on,
       with about 60 uA flowing back into the supply (development run of the landed top bench).
       The arms' deep n-wells, tied straight to VDD, were the likely path.
     - breaks stress
     - The arms' deep n-wells are fed through 50 kohm (row D7).
     - top.vmax_v in CI: 1.98 V at fast (the corner's own supply), 1.80 V tt, 1.62 V slow.
   * - D14
     - h3.vmax_v was 2.005 V at fast with the on level at 1.944 V.
     - breaks stress_rf
     - The nb_von knee holds VON at 1.878 V at 1.98 V, ff and 85 C, and within 1.5 % of VDD at
       1.62 V.
     - h3.vmax_v 1.910 V at fast, 1.814 V tt, 1.661 V slow.
   * - D15
     - Inner nodes of nb_comp span more than 1.98 V at fast (reset switches, tail, latch).
     - breaks stress
     - None yet.
     - comp_stress in signoff/cases.toml: 1.983 V for 1 ns at fast (2.18 V raw), listed.
   * - D16
     - Review case C2 and a SEL change inside the dead time were not in the top bench, and the top
       bench sampled its logic inputs at 0.8 V.
     - costs coverage
     - The top bench has a 100 ns EN pulse in regulation with a second calibration and window,
       and SEL changes twice inside the dead time. The bridges sample at VDD/2.
     - top bench in CI: three RDY rises, good_after_cal_ns 592, 863 and 444 ns at tt, slow and
       fast.
   * - D17
     - The drawn cells have no well junctions in their extracted netlists, because Magic extracts
       none.
     - costs accuracy
     - The shifters' wells hang in namib_analog beside each instance, and nb_pump's switched wells
       are ports with their junctions in nb_pump_wells, all with the drawn areas.
     - namib rows on the extracted core.
   * - D18
     - The drawn nb_nov makes a strobe of 9.7 to 16.2 ns, against about 6 ns on the schematic,
       because wiring loads its starved receiver.
     - costs comparator timing
     - None. A 400 um line restored 6 ns on the drawn cell but cut the schematic strobe to 4 ns,
       and the CI run with it (and an earlier rail window) read up to 15 mV of ripple at slow.
       The drawn comparator needs the wider strobe at slow, so the line stays at 580 um.
     - signoff/nb_nov.toml, blk_nov_stop: last plate edge 3.5 to 6.0 ns after EN falls.
   * - D19
     - The drawn nb_comp did not decide within a 6 ns strobe at slow, and its LSB rose to 2.21 mV
       at tt and 2.99 mV at fast with the wiring on its drains. It also shows a systematic offset
       of 5 to 7.5 mV, which the trim removes.
     - costs mean rail
     - The block row now uses the strobe width that the drawn nb_nov makes at each corner (13.5 ns
       at slow). The LSB is open. A rail run at slow with all four drawn cells extracted gave
       11.87 mV of ripple, against 3.8 to 5.6 mV with nb_comp and nb_nov as schematics.
     - comp_lsb in signoff/nb_comp.toml: 1.44 mV at slow, 2.21 and 2.99 mV at tt and fast, listed.
   * - D20
     - A slip in the drawn core must be caught.
     - none
     - Planted fault tests/faults/ls_open_latch.patch leaves out one via2 of the shifter's latch.
     - signoff/nb_ls.toml: caught by LVS.
   * - D21
     - With nb_nov and nb_comp extracted, a whole-circuit run took about twice as long as on the
       schematics (a top run 35 CPU-minutes in place of 16), which would have put CI over an hour.
     - costs CI time
     - The namib rows simulate nb_ls and nb_pump extracted and nb_nov and nb_comp as schematics,
       which their own configurations judge extracted. Configurations with planted faults run
       first, the others side by side.
     - CI wall time in the README. Listed as namib_schematic_cells.
   * - D22
     - At slow the top bench's first window came 2 us after a throw change, which the main pump
       alone recovers in about 1.6 us, and read 36.6 mV of rail error.
     - bench timing
     - The first window starts 3.5 us after its throw change (it was 2 us), and the second 2 us
       after the last SEL change, when the boost pump is still helping at slow.
     - top.rail_err_mv in CI: 14.0, 11.6 and 13.6 mV at tt, slow and fast.

Model, logic bench and flow
---------------------------

These rows come from one review of the real-number model, the logic's testbench, the flow and the
changes to the rail, top and ivdd benches, made by a reviewer who had no part in them, and from
cases met while building them. The reviewer worked the cases through with mutations of a copy of
namib_ctrl in Icarus and by reading the flow's reports. No whole-circuit run was made for the review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, result
   * - M1
     - A namib_ctrl that stops the pump or the divider once RDY is high passed the logic bench, with
       the model's rail drifting to -0.89 V. VNEG was checked once, 1.5 us after RDY.
     - breaks logic_bench
     - While RDY, EN and POR_OK are high, the testbench checks every period that PUMP_EN and DIV_ON
       are high, CLAMP is low and VNEG is within 5 % of -1.20 V.
     - Both mutations now give 11 failures (development run of benches/logic.tcl).
   * - M2
     - RDY on a timer in place of the first skipped decision passed. RDY was only checked against
       CAL and PUMP_EN.
     - misleads
     - At RDY the testbench checks that the logic's clock edge saw CMP low and that VNEG is in the
       band, and RDY must rise on the first edge that sees CMP low once the loop has run eight
       periods. A second start without the load reaches the band 4 periods sooner (59 against 63),
       so no fixed timer lands on the first skipped decision in both.
     - logic.failures 0 in CI. Development runs of benches/logic.tcl on mutated copies: timers of
       40, 59, 63 and 100 periods give 50, 16, 8 and 18 failures, RDY one period late 21.
   * - M3
     - The 3-vote majority of the trim search is untested: one decision a bit also passes, because
       the model's comparator noise (0.1 mV rms at tt) is far below the 1.5 mV LSB.
     - misleads
     - The testbench sets offsets half an LSB from the code boundaries of codes 21 and 10, and
       forces CMP wrong on one vote of every bit (rotating which vote) or on two votes of three bits.
       TRIM must equal the undisturbed code, or follow the majority, and match a majority search
       that the testbench runs on the sampled CMP values at every start.
     - logic.failures 0 in CI. Development runs on mutated copies: every one-vote and two-vote
       shortcut fails (8 to 13 failures).
   * - M4
     - The rail bench's first window was 39 clock periods once the run stopped at RDY.
     - cosmetic
     - It starts 2.95 us after RDY and ends 50 ns before mid code, 40 periods.
     - benches/rail.sp
   * - M5
     - The supply-current bench with the logic on the cells printed its figure even if the logic
       never left reset, which would leave the pump still and read low.
     - misleads
     - benches/ivdd_cells.sp prints ivdd_ua only if CAL was low at 0.9 us (reset) and RDY was high
       when the window starts.
     - make ivdd-cells.
   * - M6
     - The clock tree builder added two bufinv_16 dummy loads to balance the leaf nets, which only
       cost supply current in a block with 37 ns of setup slack.
     - costs ivdd
     - CTS runs with -dont_use_dummy_load and clkbuf_2/clkbuf_4 only. The routed netlist, with its
       tree and hold buffers, runs on the cells' transistors in benches/ivdd_cells.sp.
     - flow.* in CI; make ivdd-cells.
   * - M7
     - CI time. The top bench (49.5 us, 27 minutes) started 26 minutes into the namib run, after the
       rail, model and switch runs, and the model fault's three runs added 10 minutes at the end:
       67 and 73 minutes on a clean clone.
     - breaks CI time
     - See rows S1 and S4: the top bench runs its cases as two transients side by side, and the
       rail bench's window starts 1.5 us after RDY in place of 2.95 us. The model fault is as it was.
     - make test on a clean clone of 19080fe: 50 minutes.
   * - M8
     - With the routed logic on the kit's cells the supply current was 38.79 uA at tt against 40 uA.
       The logic drew about 12 uA of it against the plan's 2 uA, because the clock tree and every
       flop toggled on each 20 MHz edge although nothing changes in regulation.
     - leaves 3 % of ivdd
     - Fixed by the clock gate of row S2: the logic alone now draws 1.36 uA in settled regulation
       (15.41 uA before), development runs of the logic on cells at tt.
     - ivdd.ivdd_ua in CI, which now counts the logic (row S3).

Changes for CPU time and supply current
---------------------------------------

These rows cover the later changes to the benches and the logic. One reviewer who had no part in
them read the changes, ran mutated copies of the logic in Icarus and the ivdd logic deck once, and
made no whole-circuit run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, result
   * - S1
     - The single top deck took 27 minutes at every corner, at the end of the namib run.
     - breaks CI time
     - benches/top.tcl runs two decks side by side (top_disable.sp and top_pulse.sp), each one
       transient, with every case and figure of the old deck. Run 2 opens the pulse deck.
     - Development runs: 14.4 to 14.7 minutes a corner at tt and slow, figures within 0.5 mV and
       50 ns of the single deck. tests/test_decks.tcl.
   * - S2
     - The logic drew 15.4 uA in regulation (row M8).
     - costs ivdd
     - A latch-and-AND clock gate stops the 39 flops that are idle once RDY is high, BOOST low, a
       throw on and SEL steady. Only the reset and SEL synchronisers keep the free clock. The flow
       times the gate's check (22.7 ns setup at slow, 0.41 ns hold at fast).
     - logic.failures 0 with gate checks, flow.* in CI; 1.36 uA in development runs.
   * - S3
     - The ivdd row ran the logic in Icarus and did not count it, and the closed loop on cells
       took about 40 minutes.
     - breaks ivdd coverage
     - benches/ivdd.tcl adds the routed logic alone on the kit's cells in settled regulation, run
       beside the analog run, to the analog IP's current. The closed loop stays outside CI.
     - ivdd.ivdd_ua in CI of 19080fe: 29.38 uA at tt, 2.17 uA of it in the logic. Listed as
       ivdd_closed_loop (see S9).
   * - S4
     - The rail overshot by about 22 mV at RDY and took 3 us to settle, because TAP's 160 fF to
       ground made the divider's capacitive ratio 0.311 in place of 0.333. The rail bench waited
       2.95 us after RDY.
     - costs CI time
     - nb_div's bottom capacitor is 23 x 23 um (1.07 pF), which cancels the ramp lag and the top
       node's step at RDY. The rail and ivdd windows start 1.5 us after RDY.
     - blk_div tap_startup_mv -0.04, -0.79 and 0.43 mV at tt, slow and fast (7.57, 8.73 and
       6.12 mV before). rail rows in CI.
   * - S5
     - The ivdd logic deck changed CMP once a period, half as often as the comparator can.
       With CMP changing after both clock edges the logic read 1.89 uA against 1.38 uA.
     - misleads ivdd
     - CMP now changes 10 ns after every clock edge.
     - ivdd.logic_ua in CI.
   * - S6
     - The charge into the logic's CMP pin was counted in neither ivdd run (about 0.1 uA).
     - cosmetic
     - The CMP buffer copy in the logic deck runs from the measured supply, which counts the pin
       and, twice, the copy's inner stage.
     - ivdd.logic_ua in CI.
   * - S7
     - A gate without its latch, or with the latch open while CLK is high, passed the logic bench.
     - misleads
     - The testbench checks that the gated clock rises only on a CLK rising edge and falls only
       with CLK, and that the gate is closed before the EN pulse.
     - Both mutants give 36 failures (development runs in Icarus). logic.failures 0 in CI.
   * - S8
     - The logic bench never exercised the 3-vote majority, and a 63-period RDY timer passed.
     - misleads
     - Rows M2 and M3.
     - logic.failures 0 in CI.
   * - S9
     - In the closed loop with the routed logic on cells (make ivdd-cells) RDY rose at 6.05 us,
       against 8.55 us with the logic in Icarus, while the rail was still ramping, and the window
       1.5 us after RDY read 46.60 uA.
     - may break cal_first and ivdd
     - Not traced yet. The cells sample CMP with real flops, so a CMP edge close to a clock edge
       can read differently than in Icarus. The closed loop needs a trace of CMP, the clock and
       RDY around 6 us.
     - make ivdd-cells, development run. Listed as ivdd_closed_loop.

Drawn comparator and plate driver in the rows
---------------------------------------------

These cases come from a review of the landed design with the whole drawn core at the corners. It
read the netlists, benches, logic, layout scripts, configurations and notes, and ran the whole of CI,
the rail bench at slow with all four drawn cells extracted, and the drawn comparator alone over 40
fixed-seed samples a corner. The results in the last column come from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, result
   * - R1
     - The rail, top, ivdd and model rows simulate nb_comp and nb_nov as schematics. The drawn
       comparator alone, extracted, showed several mV of systematic offset, made no decision at
       slow within a 6 ns strobe, and had an LSB of 2.21, 1.44 and 2.99 mV at tt, slow and fast.
     - the binding rows are not on the drawn core
     - nb_comp resized (48/0.5 um pair, 0.72 um trim units, output latch gated by STROBE) and
       redrawn mirrored about one axis with the pair as ABBA over BAAB, so the two sides' wiring
       agrees within 0.07 fF. nb_nov clocks its toggle flop from a tap on the delay line, 2 to
       3 ns before the strobe ends. The rows still simulate the two schematics, because with both
       cells extracted the supply current at tt read 61.4 uA (the earlier comparator drawing) and
       68.1 uA (the new one) against 40 uA. The drawn comparator's wiring (31 fF a drain, 75 fF
       on the common source) is charged on every decision.
     - signoff/nb_comp.toml, extracted: code-16 trip point -0.05 mV at tt, comp_lsb 1.30, 0.94
       and 1.66 mV. Rail at slow with all four cells extracted (development run): mean -1.2041 V,
       ripple 4.92 mV, start-up 10.47 us. The ivdd runs above are development runs at tt. Listed
       as namib_schematic_cells and under nb_comp in signoff/pending.
   * - R2
     - A whole-circuit run with all four cells extracted took 1.6 to 1.9 times as long as with
       two, and CI already took 55 minutes on 8 cores.
     - CI cannot carry the extracted core
     - Parallel fingers of the extracted cells are folded into one kit device with m and mult
       (tools/merge_fingers.tcl, make merged), which keeps the nominal netlist and gives the
       mismatch the group's area. A model fault that would shorten the start-up was tried and
       failed (doc/notes/simulation_cost.rst).
     - Rail at slow: 1498 s of CPU with all four cells as extracted, 1015 s folded, against
       930 s with two. make test on a clean clone of fda8f31, with nb_nov and nb_comp still as
       schematics in the rows: 76 minutes and about 508 CPU-minutes, over the 60-minute limit.
       Listed as ci_time.
   * - R3
     - The stress row reads only the switch and the supply, and the supply-current row ran nb_nov
       and nb_comp as schematics, yet both read met.
     - misleads
     - Both rows read unmet with the drawn cells' figures. Circuits not fixed yet.
     - signoff/pending.
   * - R8
     - The model's comparator parameters came from a comparator with a 6 ns strobe.
     - the model leaves the design
     - The model bench's comparator run uses the strobe that the drawn nb_nov makes at each
       corner (13.5, 9.6 and 7.2 ns at slow, tt and fast). It simulates the comparator that the
       rows simulate, which is the schematic until R1 closes.
     - model.startup_err_pct in CI.
