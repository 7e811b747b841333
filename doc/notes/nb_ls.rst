nb_ls
=====

Design
------

The level shifter turns the 0/VDD input into a VNEG/VON gate drive for one arm.
A pair of g5v0d10v5 PMOS devices, driven by IN and its inverse, pulls one side of a
cross-coupled g5v0d10v5 NMOS latch up to VDD.
The latch sits in a p-well at VNEG over a deep n-well tied to VDD.
Node x drives an output inverter between VON and VNEG, so OUT is at VNEG for IN low and at VON for
IN high.
The output devices are g5v0d10v5 because OUT spans about 3.15 V.

The latch devices are long (l = 4 um) and the pull-ups are wide (8 um), because the pull-up has only
VDD of gate drive while the latch device it fights sees the full VDD to VNEG span.
The latch draws no static current once it has switched.

When VDD ramps with IN held low, the IN-side pull-up is on from the start, so x follows VDD and the
latch comes up with OUT at VNEG.
VNEG is still at ground at that time, and OUT simply follows it down when the pump starts.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - input side and pull-ups
   * - VSS
     - ground
     -
   * - VNEG
     - supply
     - -1.2 V, off level and latch well
   * - VON
     - supply
     - on level from nb_von
   * - IN
     - input
     - 0/VDD from a standard-cell buffer
   * - OUT
     - output
     - VNEG for IN low, VON for IN high

Results
-------

These come from the testbench blk_ls, with nb_von as the on-level and a copy of one series arm's
gate network as the load (four 50 kohm resistors into 1 pF).

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise delay
     - Fall delay
     - Gate settle (90 %)
     - VON droop
     - IDD idle
     - OUT at 2.9 us
   * - tt
     - 6.4 ns
     - 0.70 ns
     - 852 ns
     - 555 mV
     - 0.25 nA
     - -1.20 V
   * - slow
     - 6.6 ns
     - 1.05 ns
     - 732 ns
     - 440 mV
     - 0.63 nA
     - -1.20 V
   * - fast
     - 6.2 ns
     - 0.55 ns
     - 941 ns
     - 700 mV
     - 37 nA
     - -1.20 V

OUT stays between VNEG and VON at every corner (out_min_v and out_max_v).

Layout
------

The cell is drawn by layout/nb_ls.tcl from the kit's device generators and flattened into one
cell of 41.1 x 21.9 um (900.6 um2).
Every transistor keeps its own guard ring, and its gate is contacted on top only, so each
diffusion strip runs straight down in metal1 to a metal2 channel below the device.
A source strip also gets an mcon where it crosses its guard ring, which ties the body.
Gates rise in metal1 to the channels above, and the latch nodes x and y cross between the lower
and middle channels in metal3.

The deep n-well holds the latch and the output NMOS in one p-well at VNEG, with the two pull-ups
above them in an n-well that is merged with the well's VDD ring.
The input inverter sits in thin oxide on the left, and the output PMOS has its own n-well at VON
on the right, both 4.5 um or more from the deep n-well.
The only substrate tap is the input NMOS's ring at VSS.
The drawn wells give these junctions, which the parent carries as kit diodes beside the instance:

.. list-table::
   :header-rows: 1

   * - Junction
     - Nodes
     - Area
     - Perimeter
   * - p-well to deep n-well (pw2dn)
     - VNEG, VDD
     - 190.7 um2
     - 57.5 um
   * - deep n-well to substrate (ps2dn)
     - VSS, VDD
     - 406.5 um2
     - 80.7 um

The wire loads and both well diodes are out of ip/nb_ls.sp, because Magic extracts neither.
The row of signoff/nb_ls.toml runs benches/blk_ls_delay.sp, a copy of blk_ls with the on-level as a
14 pF reservoir behind 5 kohm, so that the bench holds nb_ls alone.
On the extracted netlist the delay is 7.43 ns at tt, 7.53 ns at slow and 7.21 ns at fast (rise,
the larger), against 5.90 ns on the schematic at tt.
The cell has 120 fF of extracted wiring capacitance.

Problems met
------------

The testbench first drove a real nb_arm_ser.
That transient stopped during the supply ramp with "timestep too small", and removing the arm's
pw2dn diodes made it run (plain ngspice copies of the tt run).
We replaced the arm in blk_ls with its gate network in the testbench, so the delay figures hold but
the arm's own wells are not in this run.

The sign-off runs also show 230 nA from VNEG in idle at tt and fast, and 30 uA at slow.
This is the phantom current of the kit diode models that the nb_clamp and nb_pump notes describe.
The series resistance rs of pw2dn, ps2dn and diode_pw2nd_05v5 is divided by the instance area,
and the huge conductance leaves the matrix badly conditioned.
A plain ngspice copy of the slow run with rs = 0 in a local copy of the diode models gives 5.8 nA
(OUT high) and 0.3 nA (OUT low) from VNEG, with the same delays.
The project-wide fix restores rs in every bench (doc/notes/kit_diodes.rst). With it, blk_ls gives
1.0 to 5.1 nA from VNEG at idle.

The benches now restore the kit diodes' rs through the generated include (benches/diodes_ls.inc,
``make diodes``). With it, blk_ls in signoff/blocks.toml (``signoff sim``) gives 3.4 nA (tt),
5.1 nA (slow) and 1.0 nA (fast) from VNEG with OUT high, and under 0.4 nA with OUT low, in place of
the 230 nA and 30 uA above.

In the first layout every device was displaced by a quarter micron, and the ring ties landed beside
the rings.
Magic's getcell lines up a cell's fixed bounding box, which the generator sets to the guard ring's
centre line, not to the painted extent, so the script now places devices by that box.
A generator drawing with only the top gate contact also centres its bounding box rather than the
channel, and the script moves the device up by half the extra pad height to compensate.
The pull-ups' n-wells first sat 0.5 um from the ring of the deep n-well, under the 2 um that HV
n-wells need, and they are now merged with the ring.

