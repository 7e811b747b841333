* nb_von: on-level for the arm drivers
.subckt nb_von VDD VSS VON

* divider
* Ratio 0.982 keeps VON within 2 % of VDD at 1.62 V and below 1.95 V at 1.98 V. About 3.8 Mohm in all,
* so the divider draws under 0.5 uA at 1.8 V. The two resistors share width and segment style to track.
xrt VDD VON VSS sky130_fd_pr__res_high_po w=0.69 l=144
xrb1 VON nb1 VSS sky130_fd_pr__res_high_po w=0.69 l=1296
xrb2 nb1 nb2 VSS sky130_fd_pr__res_high_po w=0.69 l=1296
xrb3 nb2 nb3 VSS sky130_fd_pr__res_high_po w=0.69 l=1296
xrb4 nb3 nb4 VSS sky130_fd_pr__res_high_po w=0.69 l=1296
xrb5 nb4 nb5 VSS sky130_fd_pr__res_high_po w=0.69 l=1296
xrb6 nb5 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=1296

* reservoir
* 4 x 30 x 30 um, m3_2 over m3_1 (about 14 pF): supplies the gate charge of a throw change,
* and the divider recharges it with a time constant near 1 us
xc1 VON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
xc2 VON VSS sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=4

cw_von VON VSS 20f   $ rail to five level shifters
.ends nb_von
