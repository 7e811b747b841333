Logic bench notes
=================

The logic bench runs namib_ctrl in Icarus twice. benches/logic_tb.sv places it inside the
real-number model (rtl/namib_model.sv, parameters from tests/cases/logic/model_tt.params) with a
20 MHz clock and checks the sequence against the design's rules. benches/logic_reset.sv drives the
logic alone and counts unknown output bits. benches/logic.tcl compiles both, runs them and prints
``failures`` and ``x_after_reset``. It is a command bench with no corners, because Icarus sees only
0 and 1 and no supply, process or temperature.

.. code-block:: sh

   tclsh benches/logic.tcl                  # rtl/namib_model.sv, tests/cases/logic/model_tt.params
   tclsh benches/logic.tcl MODEL PARAMS     # another model or parameter file
   tclsh tests/test_logic.tcl               # the bench's own tests

The logs go to $SIGNOFF_DIR (build/logic when run by hand), as logic_tb.log and logic_reset.log.

Checks
------

A check adds one to the count of checks when it runs, and one to ``failures`` when it misses. A rule watched
on every clock period counts one failure when it is first broken and again only after it has
held in between. Every wait is bounded by a count of 1 ns steps, so a signal that never arrives is
a failure and not a hang.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - check
     - rule
   * - calibration before RDY
     - RDY rises only with CAL low and PUMP_EN high, after a CAL fall in the same enable. RDY never
       falls while EN and POR_OK are high.
   * - calibration length
     - CAL rises within 4 clock periods of enable and falls 2.9 to 3.2 us after it (hold and search).
   * - calibration state
     - while CAL is high, PUMP_EN and DIV_ON are low and CLAMP is high. When CAL falls, PUMP_EN and
       DIV_ON are high and CLAMP is low.
   * - trim
     - abs(RESIDUAL) is at most 1 LSB (comp_lsb of the parameter file) after each calibration, for
       offsets of -14.3, -9.6, -3.2, -0.4, 0.3, 2.7, 8.1 and 14.6 LSB and for 4.4 LSB in the first
       three starts. TRIM never moves in regulation.
   * - start-up
     - RDY within 20 us of enable. VNEG within 5 % of -1.20 V 1.5 us after RDY.
   * - break-before-make
     - on every change of ARM: only 0000, 1001 (throw 1) or 0110 (throw 2), never both arms of one
       throw, never a throw to the other without all arms off in between, and at least 1 us with all
       arms off before the other throw turns on.
   * - throw follows SEL
     - all arms off 500 ns after a SEL change, the selected throw on 1.3 us after it. SEL moves in
       the hold, in the search, in regulation, back inside the dead time and twice inside it.
   * - EN pulse
     - 100 ns of EN low in regulation: every output at its reset value 5 ns and 95 ns into the pulse
       (CLAMP high, TRIM 10000, all others 0), then a fresh calibration and RDY.
   * - POR_OK drop
     - 2.5 us of POR_OK low in regulation: reset values at once and at the end, VNEG within 10 mV of
       ground, then a fresh calibration and RDY.
   * - held off
     - PUMP_EN low, CLAMP high and all arms off whenever EN or POR_OK is low.
   * - BOOST
     - never during calibration or without PUMP_EN, and low from the second period after RDY
       (BOOST is registered on RDY).
   * - unknown outputs
     - no output of the model or the logic is X or Z once the first 100 ns have passed.

The reset test holds every input at a known value from time zero and samples the 15 output bits
just after each clock edge and on every output change. It starts 1 ns after the first clock edge
with POR_OK low and EN high (EN tied high), then both low, then EN low alone. It then releases
the logic with CMP from a fixed-seed LFSR and SEL toggling every 37 periods, through hold, search
and regulation, and repeats with an EN pulse and a POR_OK drop.

A run that ends early never passes. The testbench prints its summary only at the end of its
sequence. logic.tcl fails (non-zero exit, no figures) when a source or the parameter file is
missing, when Icarus reports an error or a "sorry", when vvp fails, when a log has no $finish or no
summary, when a summary is printed twice or is not a count, when the bench ran no checks or took no
samples, or when the number of FAIL lines differs from ``failures``.

Planted fault
-------------

tests/faults/logic_dead_time_kept.patch drops the clearing of the dead-time counter on a SEL
change. Once a throw is on, the counter still holds its end count, so the other throw turns on one
period after the arms go off. The break-before-make check and the throw checks catch it.

Results
-------

The figures below come from the logic bench in a configuration that lists it alone
(``signoff sim CONFIG logic --corner tt``), with rtl/namib_model.sv and
tests/cases/logic/model_tt.params (comp_lsb 1.528 mV, comparator noise 0.099 mV rms), once on the
tree as it stands and once on a copy with the planted fault.

.. list-table::
   :header-rows: 1

   * - run
     - checks
     - failures
     - worst trim residual
     - x_after_reset
   * - namib_ctrl as it stands
     - 152
     - 0
     - 0.49 LSB
     - 0
   * - with logic_dead_time_kept.patch
     - 162
     - 13
     - 0.49 LSB
     - 0

Two details of namib_ctrl are allowed for by the bench and are worth knowing. The arms turn on
at the end of the search, one clock period before CAL falls and the clamp lets go, so they are
off for the first 3 us after enable whatever SEL says. BOOST is registered on RDY, so the two
are high together for one period.

Icarus workarounds
------------------

The first build of the testbench stopped on four Icarus 13 limits, each fixed in the bench:

* A string parameter can be overridden only by a literal, not by a parameter of the parent
  ("Unable to bind variable"), and ``-P`` reaches top-level parameters only. The parameter file
  therefore comes in as the macro MODEL_PARAMS, which logic.tcl sets with ``-D``.
* ``$isunknown`` on a concatenation returned 1 for known bits. The bench tests ``^word === 1'bx``.
* A ``case`` on a string argument inside a function made vvp print an operand width error on every
  call (over 200 000 lines). The waits now select the watched signal with an enum.
* Unpacked array parameters are not supported ("sorry"), so the offsets come from a function.

Checks added after review
-------------------------

A namib_ctrl that dropped PUMP_EN or DIV_ON once RDY was high passed the first bench, because VNEG
was checked only once, 1.5 us after RDY. The model's rail drifted to -0.89 V with failures = 0. The
bench now checks on every period with RDY, EN and POR_OK high that PUMP_EN and DIV_ON are high,
CLAMP is low and VNEG is within 5 % of -1.20 V, and both mutations give 11 failures. At RDY it
checks that the logic's clock edge saw CMP low and that VNEG is in band. Once the loop has run
eight periods, RDY must follow the first edge that sees CMP low. An RDY timer of 40 or 100 periods
is caught, and one of 63 periods is not, because with the tt parameters it lands on the same edge
as the first skipped decision. The 3-vote majority of the search is not exercised either, since the
model's comparator noise (0.1 mV rms) is far below the 1.5 mV LSB. Both stand in signoff/pending
(logic_vote). These figures come from development runs of benches/logic.tcl on mutated copies of
rtl/namib_ctrl.sv.
