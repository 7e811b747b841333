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
The project-wide fix is for the lead to decide, and the sign-off figures of idle VNEG current are not
meaningful until then.
