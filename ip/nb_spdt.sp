* nb_spdt: receive-diversity SPDT
.subckt nb_spdt ANT RF1 RF2 G_S1 G_H1 G_S2 G_H2 VDD VSS

* antenna strap
* 10 squares of met4 from the pad to the junction of the series arms, about 0.5 ohm
rant ANT ant_j sky130_fd_pr__res_generic_m4 w=20 l=200

* throw 1
xser1 ant_j rf1_j G_S1 VDD VSS nb_arm_ser
xsh1  RF1 VSS G_H1 VDD VSS nb_arm_sh
* 10 squares of met4 from the series arm to the shunt arm and port
rrf1 rf1_j RF1 sky130_fd_pr__res_generic_m4 w=20 l=200

* throw 2
xser2 ant_j rf2_j G_S2 VDD VSS nb_arm_ser
xsh2  RF2 VSS G_H2 VDD VSS nb_arm_sh
rrf2 rf2_j RF2 sky130_fd_pr__res_generic_m4 w=20 l=200

* wire loads
cw_ant ANT VSS 40f   $ antenna pad strap to both series arms
cw_rf1 RF1 VSS 25f   $ strap from series to shunt arm and port
cw_rf2 RF2 VSS 25f
.ends nb_spdt
