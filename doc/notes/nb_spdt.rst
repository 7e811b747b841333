nb_spdt
=======

Design
------

The switch joins ANT to RF1 or RF2 for receive diversity.
Each throw has a series arm (nb_arm_ser) from ANT to its port and a shunt arm (nb_arm_sh) from the
port to VSS.
For SEL low, ser1 and sh2 are on and ser2 and sh1 are off.
Each arm is a stack of four nfet_01v8, so that an off arm spreads the RF swing over four devices.

Every device sits in its own p-well over a deep n-well, one deep n-well an arm, fed from VDD
through 50 kohm.
The p-well has no resistor and no supply of its own.
A diode_pw2nd_05v5 from the well to the gate pulls the well down to about the off gate level, and a
small nfet_01v8 from the well to the source, gated by the same gate, ties the well to the channel
when the device is on.
This switch keeps the well from staying near VNEG after a throw change.
Each device also has a 50 kohm gate resistor, so the gate follows the channel at RF, and a 20 kohm
drain-source resistor, which sets the DC level of the stack nodes.

.. list-table:: Arm sizes
   :header-rows: 1

   * - Arm
     - Device
     - Reason
   * - series
     - 4 x w=750 um, l=0.15 um (150 fingers)
     - Ron near 6 ohm at ss and 85 C, best loss at 1.9 GHz with the straps
   * - shunt
     - 4 x w=200 um, l=0.15 um (40 fingers)
     - isolation needs only tens of ohm, and the off shunt arm loads the on throw

The straps are estimated as met4 resistors (sky130_fd_pr__res_generic_m4) on the schematic.
The antenna strap and each port strap are 10 squares (about 0.5 ohm, 0.64 ohm at ss and 85 C), and
the strap between two devices of a series arm is 2 squares (about 0.1 ohm).

.. list-table:: Ports of nb_arm_ser and nb_arm_sh
   :header-rows: 1

   * - Port
     - Description
   * - A
     - RF side (ANT for a series arm, the port for a shunt arm)
   * - B
     - other end (the port for a series arm, VSS for a shunt arm)
   * - G
     - gate drive, VNEG (off) to VON (on)
   * - VDD
     - deep n-well bias
   * - VSS
     - ground

.. list-table:: Ports of nb_spdt
   :header-rows: 1

   * - Port
     - Description
   * - ANT
     - antenna
   * - RF1, RF2
     - receiver ports
   * - G_S1, G_H1, G_S2, G_H2
     - gate drives of ser1, sh1, ser2 and sh2
   * - VDD, VSS
     - deep n-well bias and ground

Results
-------

The figures below come from ``signoff sim signoff/namib.toml switch`` and ``h3``
(schematic, kit diode rs restored by benches/diodes_switch.inc and diodes_h3.inc). The slow column
at 85 C is the same run with ``--at temp=85``. Each figure is the worst of the two throw states.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow, -40 C
     - slow, 85 C
     - fast
   * - IL at 1.9 GHz
     - 0.60 dB
     - 0.61 dB
     - 0.80 dB
     - 0.65 dB
   * - IL at 0.9 GHz
     - 0.51 dB
     - 0.50 dB
     - 0.68 dB
     - 0.58 dB
   * - Isolation at 1.9 GHz
     - 44.6 dB
     - 43.8 dB
     - 41.8 dB
     - 43.9 dB
   * - Isolation at 0.9 GHz
     - 51.0 dB
     - 50.2 dB
     - 48.2 dB
     - 50.3 dB
   * - Off well (series, shunt)
     - -0.99 V, -1.00 V
     - -0.77 V, -0.77 V
     - -1.05 V, -1.10 V
     - -1.05 V, -1.10 V
   * - H3 at +10 dBm, 0.9 GHz
     - -81.2 dBc
     - -79.3 dBc
     -
     - -81.4 dBc
   * - Largest voltage on a 1.8 V device
     - 1.81 V
     - 1.66 V
     -
     - 1.91 V

The gate capacitance of one series arm, from an AC run at 10 kHz with A and B grounded (tt), went
from 3.70 pF to 4.61 pF with the gate on and from 0.99 pF to 1.23 pF with the gate at -1.2 V. Each
series arm that turns off therefore pulls about a quarter more charge into VNEG than before,
roughly 9 pC against 7 pC over the 3 V swing.

Problems met
------------

**Loss with strap resistance.** With the straps added to the first design (600 um series devices,
deep n-well tied to VDD) the loss at slow and 85 C rose from 0.99 dB to 1.13 dB at 1.9 GHz, and
wider series devices made it worse (1.22 dB at 900 um). The p-well to deep n-well junctions were
the cause. Each sat from a body to an RF ground through the kit diode's series resistance, so a
larger device added more lossy capacitance than it saved in Ron. Feeding each arm's deep n-well
through 50 kohm instead lets those junctions float with the bodies at RF. The loss fell to 0.89 dB
at 600 um, and wider devices then paid off (0.80 dB at 750 um, 0.75 dB at 900 um). We kept 750 um
to limit the gate charge. Isolation fell from about 58 dB to 42 dB, still far above 20 dB. A 4 um
body switch at l=0.15 cost 0.07 dB more, and l=4 saved nothing, so the body switch is unchanged.

**Stress at the fast corner.** The on gate sat at 1.944 V, and the raw peak in the h3 bench was
2.005 V at fast. VON now has a knee at high supply (see nb_von), the on gate sits at 1.878 V, and
the peak is 1.91 V. The h3 bench starts from VON's settled level at each corner supply, because
its reservoir moves by only millivolts in the few nanoseconds of the run. The deep n-well nodes
also need an initial condition at VDD in that bench, or the transient stops on the shifter's
input node.

**Kit diode models.** The series resistance of pw2dn, ps2dn and diode_pw2nd_05v5 is divided by the
instance area in ngspice, which left the whole switch without an operating point. The benches now
include the generated rs restore (``make diodes``), and every run above converges.
