Real-number model
=================

rtl/namib_model.sv is the generator as a few equations around the real namib_ctrl. The rail is one
node, VNEG, on the rail capacitance C. On every CLK edge the comparator decides whether TAP is
above INN by more than its trip point, and a decision of 1 moves one charge packet q(VNEG) out of
the rail while PUMP_EN and EN are high. With BOOST high the packet is that of both pumps. Between
events the rail relaxes through the 240 kohm load, the divider and, while CLAMP is high, the clamp:

.. code-block:: text

   C dV/dt = (top - V) / R_div - V / R_load - CLAMP x V / R_clamp
   top     = VREF while DIV_ON, else VSS
   TAP     = VNEG + k (top - VNEG),  INN = 0
   trip    = comp_trip16 + OFFSET + (TRIM - 16) x comp_lsb + CAL x comp_cal_shift
   CMP     = (TAP + noise) > trip, comp_delay after the edge

Both pumps are in the rail only through q(VNEG), which is read between the levels of the pump run
and held beyond its ends. The comparator noise is Gaussian and seeded. Its sigma is an estimate from
a .noise run, because ngspice has no periodic noise analysis. RESIDUAL is the trip point that the
trim leaves in regulation (CAL low).

The model is written for Icarus (iverilog -g2012). Icarus 13 binds a string parameter of an
instance only to a literal, so a testbench passes PARAMS as a literal or as a macro, as
benches/model_bench.sv does.

Parameter file
--------------

PARAMS names a text file of ``name value`` lines in SI units, read at time 0. Lines that start
with ``#`` are comments. A missing file, a missing entry or a line that is not a name and one
number stops the simulation with $fatal. Other entries are ignored.

============== ======= ==========================================================================
Entry          Unit    Meaning and source
============== ======= ==========================================================================
vdd            V       supply of the corner
vref           V       Thevenin voltage of the divider's top, VREF through its 1 kohm (misc)
div_k                  TAP = VNEG + div_k (top - VNEG), from a sweep of VNEG (misc)
div_res        ohm     resistance of the divider from VNEG to its top (misc)
clamp_res      ohm     clamp on-resistance with its gate at VON, 50 mV across it (misc)
rail_cap       F       every capacitance on VNEG at 100 kHz, pumps still (rail)
load_res       ohm     the 240 kohm (5 uA) load
comp_trip16    V       trip point of INP - INN at code 16, CAL low (comp)
comp_lsb       V       trim step, (trip at 31 - trip at 0) / 31; positive, a higher code raises
                       the trip point (comp)
comp_cal_shift V       trip point moved by CAL at code 16 (comp)
comp_delay     s       strobe edge to CMP at 1 mV overdrive, mean of both directions (comp)
comp_noise     V       input noise sigma of one decision, an estimate from .noise (comp)
noise_seed             seed of the noise, SIGNOFF_SEED or 1
pump_points            number of pump levels, 2 to 32
pump_v_N       V       pump level N, falling with N
q_main_N       C       charge per transfer of the main pump at level N (pump)
q_both_N       C       the same for both pumps with BOOST high (pump)
============== ======= ==========================================================================

tests/cases/logic/model_tt.params is the file that the model bench writes at tt.

Model bench
-----------

benches/model.tcl is the command of the ``model`` bench and runs once for each corner. It builds
each deck from a template (benches/model_*.sp) with the corner's $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, restores the kit diodes' rs with tools/diode_rs.tcl, and runs ngspice in
$SIGNOFF_DIR, one thread a run and never more than two at a time.

================ ================================================================================
Deck             What it gives
================ ================================================================================
model_pump       nb_nov driving nb_pump (alone, and with the boost pump) with CMP high, so the plates
                 swap on every decision, against VNEG held at ten levels from 0 to -1.3 V. The mean
                 current over six decisions gives q at each level.
model_comp       nb_comp trip points by bisection at codes 0, 16 and 31 and at 16 with CAL, the
                 delay at 1 mV overdrive, and the .noise estimate.
model_misc       nb_div swept at the rail, nb_clamp with its gate at VON, nb_por on the rail bench's
                 200 ns supply ramp (POR_OK reaches the model bench as its input).
model_rail       The switch bench's shifters and arms in both throw states with VNEG driven, into
                 50 ohm ports. The SEL=0 copy also carries the reservoir, divider, clamp and its
                 shifter, the pump wells, the shifters' wells and the wire loads of namib_analog,
                 for rail_cap. The coupling is abs(V(ANT)/V(VNEG)), the worse state, 1 kHz to 1 GHz.
model_startup    The whole circuit as the rail bench runs it (namib_bench.inc, the logic as
                 d_cosim), stopped 1.5 us after VNEG first passes -1.14 V.
================ ================================================================================

The model then runs in Icarus under benches/model_bench.sv: EN at 1 us, POR_OK when the POR run
released it, the rail bench's start-up, and regulation up to 2.04 ms. The rail is recorded every
6.25 ns for the last 262144 samples (1.64 ms). tools/spur.tcl takes the amplitude spectrum of that
record with a flat-top window (a tone between bins reads within 0.1 dB), multiplies each line by
the coupling at its frequency, and reports the largest as power into 50 ohm. Lines within six bins
of DC are left out, as is anything below the coupling run's first frequency.

Both start-up times follow the rail bench's definition: EN rise to the later of the trim's end
(CAL falling) and the last entry of VNEG into +-5 % of -1.20 V. The bench prints:

==================== =====================================================================
Figure               Meaning
==================== =====================================================================
spur_dbm             largest rail line times the coupling, dBm into 50 ohm (the spur row)
startup_err_pct      abs(model t_good - transistor t_good) / transistor t_good (model_agreement)
spur_hz              frequency of that line
model_t_good_us      model start-up
transistor_t_good_us whole-circuit start-up on transistors
model_rail_mean_v    model mean rail over the record
model_ripple_mv      model ripple, peak to peak over the record
coupling_max         largest coupling from VNEG to ANT
==================== =====================================================================

The bench exits non-zero when a run reports an error, a figure is missing or not a number, the
transistor rail left the band less than 1 us before its run ended, or the model fails.

Results
-------

All figures below are from the model bench on the schematic configuration of the namib rows
(nb_ls and nb_pump extracted), run with ``signoff sim`` one corner at a time.

================= ========= ========= ========= ==========================================
Figure            tt        slow      fast      Note
================= ========= ========= ========= ==========================================
spur_dbm          -115.31   -120.36   -111.47   limit -90 dBm
spur_hz           14.18 M   40.0 M    12.01 M   Hz
startup_err_pct   1.48      2.33      0.51      limit 10 %
model t_good      7.052     9.803     5.926     us
transistor t_good 7.158     10.037    5.957     us
model mean rail   -1.1993   -1.1985   -1.1998   V
model ripple      5.27      3.61      6.59      mV peak to peak
coupling_max      1.27e-3   1.15e-3   1.46e-3   abs(V(ANT)/V(VNEG)), flat above 30 MHz
rail_cap          157.4     176.4     139.5     pF
================= ========= ========= ========= ==========================================

The whole-circuit start-up dominates the bench's time: 328 s at tt, 397 s at slow and 259 s at
fast of wall time on a shared machine, against about 90 s for the pump run and 15 s for the rest.

The model's rail sits about 10 mV above the transistors' at tt. A rail bench run at tt in the
namib configuration gave a mean of -1.209 V after trim and a ripple of 6.7 mV, against -1.199 V
and 5.3 mV here. The cause has not been traced. The spur and the start-up do not depend on the
mean, and the ripple gap is worth about 2 dB of spur, far inside the margin.

The planted fault tests/faults/rail_strap_picofarads.patch (a 60p rail strap in namib_analog)
moves the transistor start-up at tt to 8.208 us while the model stays at 7.052 us, so
startup_err_pct reads 14.09 % and the model_agreement row fails.

Problems met
------------

The pump run with a 2 ns or 0.5 ns step limit gave charge packets that scattered by a factor of
two from level to level, because coarse steps across the strobe edges missed plate swaps in
nb_nov. The run keeps a 0.1 ns limit, which agrees with a 50 ps run within 1 %.

The comparator's .noise run first found a decided latch at its operating point, and with a
balanced start the drains sat at the supply with the pair out of saturation, so the input noise
read 5 mV. The noise run now holds both drains at 0.3 V through 1 ohm behavioural loads (only in
that run), which is where the pair sits while it integrates, and sums the input noise from 1 MHz
to 1/(2 x delay).

The first decks ran without the kit's compatibility mode (ngbehavior=hsa), because signoff's
.spiceinit lives in its own folder. model.tcl writes the same settings into the run folder.

d_cosim reads its sim_args path literally, so the first start-up run had no logic at all. The
bench's includes are now copied into each deck with $ROOT filled in, and the logic runs from a
copy in the run folder.
