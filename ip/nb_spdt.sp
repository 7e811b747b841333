* nb_spdt: receive-diversity SPDT
.subckt nb_spdt ANT RF1 RF2 G_S1 G_H1 G_S2 G_H2 VDD VSS

* throw 1
xser1 ANT RF1 G_S1 VDD VSS nb_arm_ser
xsh1  RF1 VSS G_H1 VDD VSS nb_arm_sh

* throw 2
xser2 ANT RF2 G_S2 VDD VSS nb_arm_ser
xsh2  RF2 VSS G_H2 VDD VSS nb_arm_sh

* wire loads
cw_ant ANT VSS 40f   $ antenna pad strap to both series arms
cw_rf1 RF1 VSS 25f   $ strap from series to shunt arm and port
cw_rf2 RF2 VSS 25f
.ends nb_spdt
