* nb_von: on-level for the arm drivers
.subckt nb_von VDD VSS VON

* feed from VDD
* 68 kohm recharges the reservoir in about 1 us after a throw change
xrt VDD VON VSS sky130_fd_pr__res_high_po w=0.69 l=144

* ramp follower
* Low-Vt diode from VDD. On a 2 us supply ramp the 68 kohm alone leaves VON a volt behind, and the
* clamp's shifter cannot turn the clamp on until VON is up. It leaks into the knee at ff, 85 C,
* which the wider knee devices cover.
xup VON VON VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* knee
* Three diode-connected nfets in series start to conduct near 1.6 V at 85 C and near 1.9 V cold,
* so VON stays within 1.5 % of VDD at 1.62 V and is held about 0.1 V below VDD at 1.98 V, ff, 85 C.
* The gate sits lower there, so that the RF swing on top of it stays under 1.98 V.
xd1 VON VON k1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd2 k1 k1 k2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd3 k2 k2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* power-down discharge
* Conducts only once VDD falls below VON. It empties the reservoir into VDD within the 1 us fall,
* so an off arm's shifter output stage cannot pull its gate up from a stale VON.
xdis VON VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* reservoir
* 4 x 30 x 30 um, m3_2 over m3_1 (about 14 pF): supplies the gate charge of a throw change
* The upper device is turned over, so that met4 is VON for both, as in nb_cres.
xc1 VON VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
xc2 VSS VON sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=4

cw_von VON VSS 20f   $ rail to five level shifters
.ends nb_von
