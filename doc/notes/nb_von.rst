nb_von
======

Design
------

The on-level is a resistor divider from VDD with a ratio of 0.982, held up by a MIM reservoir.
The arm drivers take no DC current from VON, so the divider sets the level directly.
The ratio leaves VON within 2 % of VDD at 1.62 V and puts it below 1.95 V at 1.98 V.
Both legs are res_high_po of the same width, so the ratio holds over process and temperature.
The divider is about 3.8 Mohm in all and draws 0.48 uA at 1.8 V.
There is no feedback amplifier, so there is no loop to check for stability.

The reservoir (about 14 pF, four 30 x 30 um units of m3_2 over m3_1) supplies the gate charge at a
throw change, and the divider recharges it with a time constant of roughly 1 us.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 V to 1.98 V
   * - VSS
     - ground
     -
   * - VON
     - output
     - on-level for the five level shifters

Results
-------

These come from the testbench blk_von (DC sweep of VDD).

.. list-table::
   :header-rows: 1

   * - Corner
     - VON at 1.62 V
     - VON at 1.8 V
     - VON at 1.98 V
     - Loss at 1.62 V
     - IDD at 1.8 V
   * - tt
     - 1.590 V
     - 1.767 V
     - 1.944 V
     - 1.83 %
     - 0.48 uA
   * - slow
     - 1.590 V
     - 1.767 V
     - 1.944 V
     - 1.83 %
     - 0.44 uA
   * - fast
     - 1.590 V
     - 1.767 V
     - 1.944 V
     - 1.83 %
     - 0.54 uA

Known weaknesses
----------------

A throw change pulls VON down by 0.44 V to 0.70 V (blk_ls at slow and fast), because the
reservoir is only a few times the gate capacitance of one arm.
The arm gates then take 730 ns to 940 ns to reach 90 % of their swing.
The steady level is not affected, but a faster throw change needs a larger reservoir or a
low-impedance pass device from VDD.
