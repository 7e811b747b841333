Simulation cost of the drawn core
=================================

Every whole-circuit row (rail, top, ivdd and the model's start-up) simulates the drawn cells that
signoff/namib.toml names (nb_ls and nb_pump for now) from their layouts. Magic extracts each finger of a device as a device of its own, so the extracted
comparator has 208 transistors where its schematic has about 70 instances, and device evaluation is
most of ngspice's work. ``make merged`` therefore folds the extracted netlist before the rows see it.
tools/merge_fingers.tcl groups the transistors that share all four nets, the model and every size, and
writes each group as one kit device with ``m`` and ``mult`` set to the finger count. Transistors with
all four terminals on one net are dropped, and capacitors between the same two nets are summed. The
folded netlist goes to signoff through the cells' ``extracted`` keys in signoff/namib.toml, and signoff
requires that it match the schematic and hold at least half of Magic's capacitance.

We use ``m`` rather than one device of the summed width because the kit's threshold shift and model
bin depend on ``w`` itself, so a summed width would move the nominal currents of narrow fingers. With
``m`` the nominal netlist is unchanged. ``mult`` gives the kit's mismatch term the group's whole area,
so the group draws once with the spread that its fingers have together.

=========== ==================== =================
Cell        extracted devices    after folding
=========== ==================== =================
nb_comp     208                  68
nb_nov      152                  148
nb_pump     30                   14
nb_ls       14                   8
=========== ==================== =================

The counts are for the comparator and plate driver as drawn before their redesign, and were taken
from ``make merged``. The redesigned cells fold from 224 to 78 (nb_comp) and to 164 (nb_nov).

Measured cost
-------------

One rail run at slow, nominal, with ``signoff sim ... rail --corner slow --samples 0`` on a shared
machine (CPU seconds of the ngspice run):

=============================================== ======== ============ =========== ==============
Netlist                                         CPU (s)  ripple (mV)  mean (V)    start-up (us)
=============================================== ======== ============ =========== ==============
nb_ls and nb_pump extracted, the rest schematic 930      3.93         -1.2053     10.04
all four drawn cells extracted                  1498     5.38         -1.2043     10.37
all four extracted and folded                   1015     3.98         -1.2043     10.37
=============================================== ======== ============ =========== ==============

Folding keeps the trip points. blk_comp_lsb at tt on the old drawn comparator gave -30.837, 4.963 and
37.687 mV at codes 0, 16 and 31 from Magic's netlist, and -30.822, 4.968 and 37.682 mV folded. The
two rail runs agree on the mean and the start-up, and their ripple differs by 1.4 mV because the
peak-to-peak of a bang-bang loop over 40 periods turns on single late decisions, which move with the
time steps.

The redesigned nb_nov, with its tap receiver and second edge detector, costs more. The first 8 us of
the rail deck at slow (calibration and the start of the ramp, old comparator drawing, all four cells
extracted and folded) took 294 s of CPU with the earlier nb_nov and 327 s with the new one.

Supply current
--------------

The cost is not what keeps nb_nov and nb_comp out of the rows. With both extracted, the ivdd bench
at tt read 59.3 uA for the analog IP with the earlier comparator drawing and 66.0 uA with the new one
(61.4 and 68.1 uA with the logic), against 27.2 uA with both as schematics in the last CI. The drawn
comparator charges its wiring on every decision (28.7 uA extracted against 9.2 uA on the schematic,
signoff/nb_comp.toml), and the rest has not been apportioned yet. These were development runs of
``signoff sim signoff/namib.toml ivdd --corner tt`` with all four cells in the configuration.

CI time
-------

The clean-clone ``make test`` of fda8f31, with nb_nov and nb_comp still simulated as schematics in
the whole-circuit rows, took 76 minutes and about 508 CPU-minutes on 8 cores, against 50 minutes for
19080fe. The top bench started about 42 minutes in and its decks took about 20 minutes, and the model
fault added about 10 minutes at the end. Neither the redesigned blocks' share nor that of the new
nb_comp configuration (about 26 CPU-minutes) has been cut yet.

Model fault
-----------

The model row's planted fault (a rail strap of 60 pF) lengthens the whole circuit's start-up by
about 40 % and so is the longest run at the end of CI. A fault with the reservoir's ground port typed
as the rail was tried in its place, because the start-up would then be shorter than the model's. At
slow the transistor rail never settled inside the band with no reservoir, so the model bench stopped
with an error, which is no catch. The strap fault stays.
