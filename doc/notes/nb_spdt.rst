nb_spdt
=======

Design
------

The switch joins ANT to RF1 or RF2 for receive diversity.
Each throw has a series arm (nb_arm_ser) from ANT to its port and a shunt arm (nb_arm_sh) from the
port to VSS.
For SEL low, ser1 and sh2 are on and ser2 and sh1 are off.
Each arm is a stack of four nfet_01v8, so that an off arm spreads the RF swing over four devices.

Every device sits in its own p-well over a deep n-well tied to VDD.
The well has no resistor and no supply of its own.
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
     - 4 x w=600 um, l=0.15 um (120 fingers)
     - Ron under 8 ohm at ss and 85 C
   * - shunt
     - 4 x w=200 um, l=0.15 um (40 fingers)
     - isolation needs only tens of ohm, and the off shunt arm loads the on throw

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

The on resistance of four stacked devices comes from an operating point with 1 mA forced through
each arm, gate at 1.59 V (VON at 1.62 V), process ss, in a plain ngspice run.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Series Ron
     - Shunt Ron
   * - -40 C
     - 5.1 ohm
     - 15.4 ohm
   * - 27 C
     - 6.3 ohm
     - 18.9 ohm
   * - 85 C
     - 7.3 ohm
     - 22.0 ohm

The testbench blk_switch (four nb_ls, nb_von, nb_spdt, 50 ohm ports, both throw states side by
side) gives these figures, each the worst of the two throw states.
The kit diode models need a local fix to run (see below), so these are plain ngspice copies of the
sign-off runs with rs = 0 in the pw2dn, ps2dn and diode_pw2nd_05v5 models.
The H3 and stress figures come from blk_h3 in the same way.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow, -40 C
     - slow, 85 C
     - fast
   * - IL at 1.9 GHz
     - 0.73 dB
     - 0.79 dB
     - 0.99 dB
     - 0.70 dB
   * - IL at 0.9 GHz
     - 0.53 dB
     - 0.54 dB
     - 0.72 dB
     - 0.56 dB
   * - Isolation at 1.9 GHz
     - 58.7 dB
     - 59.1 dB
     - 57.5 dB
     - 57.0 dB
   * - Isolation at 0.9 GHz
     - 64.9 dB
     - 65.3 dB
     - 63.7 dB
     - 63.3 dB
   * - Off well (series, shunt)
     - -0.99 V, -0.99 V
     - -0.79 V, -0.79 V
     - -1.06 V, -1.09 V
     - -1.06 V, -1.09 V
   * - H3 at +10 dBm, 0.9 GHz
     - -68.9 dBc
     -
     -
     - -69.7 dBc
   * - Largest voltage on a 1.8 V device
     - 1.83 V
     -
     -
     - 2.00 V

Problems met
------------

**Kit diode models.** With the kit models as they are, the full switch hardly ever finds its
operating point.
At tt source stepping found one with the off shunt well at -2.2 V and 72 uA drawn from VNEG, and at
slow and fast the run fails ("Transient op failed, timestep too small"), also with rshunt=1e9.
Transients with the arm (blk_h3, and blk_ls with a real arm) fail the same way.
The cause is the one the nb_clamp and nb_pump notes found.
The series resistance rs of pw2dn, ps2dn and diode_pw2nd_05v5 is divided by the instance area,
which gives a conductance near 1e11 S and a badly conditioned matrix.
Setting rs = 0 in pw2dn and ps2dn alone was not enough here, because every arm device also has a
diode_pw2nd_05v5 on its well.
With rs = 0 in all three, every run above converges at once and the wells sit where we expect.
The sign-off runs will fail until the lead settles a project-wide fix.

**Stress at the fast corner.** blk_h3 gives 2.00 V at fast against a 1.98 V limit.
The on devices are the tight case, because their gate rides VON (1.944 V) above the channel and
the well follows the channel only through the small body switch and the junction capacitance.
A stronger body switch or a lower VON at the fast corner should fix it.
We have not yet found which terminal pair sets the figure.

**Loss at slow and 85 C.** 0.99 dB is just inside the 1.0 dB limit, and misses the 0.85 dB aim.
The isolation margin (57 dB against 20 dB) leaves room to shrink the shunt arms, which load the on
throw, and a 5 um body switch cut the loss by about 0.07 dB in an earlier run.
Neither change has been checked with the fixed diode models.
