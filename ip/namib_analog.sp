* namib_analog: the negative-bias generator and the switch it biases, logic interface at the sc_hd buffers
.subckt namib_analog VDD VSS CLK VREF EN VNEG G_S1 G_H1 G_S2 G_H2 ANT RF1 RF2
+ CAL_D DIV_ON_D PUMP_EN_D CLAMP_D TRIM4_D TRIM3_D TRIM2_D TRIM1_D TRIM0_D ARM3_D ARM2_D ARM1_D ARM0_D
+ BOOST_D CMP_D POR_OK_D

* logic to analog
xbcal   CAL_D     VSS VSS VDD VDD cal     sky130_fd_sc_hd__buf_1
xbdiv   DIV_ON_D  VSS VSS VDD VDD div_on  sky130_fd_sc_hd__buf_1
xbpump  PUMP_EN_D VSS VSS VDD VDD pump_en sky130_fd_sc_hd__buf_1
xbclamp CLAMP_D   VSS VSS VDD VDD clamp   sky130_fd_sc_hd__buf_1
xbt4    TRIM4_D   VSS VSS VDD VDD trim4   sky130_fd_sc_hd__buf_1
xbt3    TRIM3_D   VSS VSS VDD VDD trim3   sky130_fd_sc_hd__buf_1
xbt2    TRIM2_D   VSS VSS VDD VDD trim2   sky130_fd_sc_hd__buf_1
xbt1    TRIM1_D   VSS VSS VDD VDD trim1   sky130_fd_sc_hd__buf_1
xbt0    TRIM0_D   VSS VSS VDD VDD trim0   sky130_fd_sc_hd__buf_1
xba3    ARM3_D    VSS VSS VDD VDD arm3    sky130_fd_sc_hd__buf_1
xba2    ARM2_D    VSS VSS VDD VDD arm2    sky130_fd_sc_hd__buf_1
xba1    ARM1_D    VSS VSS VDD VDD arm1    sky130_fd_sc_hd__buf_1
xba0    ARM0_D    VSS VSS VDD VDD arm0    sky130_fd_sc_hd__buf_1
xbboost BOOST_D   VSS VSS VDD VDD boost   sky130_fd_sc_hd__buf_1

* analog to logic
xbcmp   cmp       VSS VSS VDD VDD CMP_D    sky130_fd_sc_hd__buf_1
xbpor   por_ok    VSS VSS VDD VDD POR_OK_D sky130_fd_sc_hd__buf_1

* supervisor
xpor VDD VSS VREF por_ok nb_por

* regulation loop
xnov  VDD VSS CLK cmp pump_en EN boost strobe b1 b2 b3 b4 nb_nov
xpump VSS b1 b2 VNEG VDD pw1 pw2 pn1 pn2 nb_pump
* start-up pump, still once RDY is up
xpump2 VSS b3 b4 VNEG VDD qw1 qw2 qn1 qn2 nb_pump

* wells of the pumps
xpwells  VSS VDD pw1 pw2 pn1 pn2 nb_pump_wells
xpwells2 VSS VDD qw1 qw2 qn1 qn2 nb_pump_wells
xcres VNEG VSS nb_cres
xdiv  VDD VSS VREF div_on tap inn VNEG nb_div
xcomp VDD VSS strobe tap inn trim4 trim3 trim2 trim1 trim0 cal cmp nb_comp

* clamp and gate drives
xvon   VDD VSS von nb_von
xlsc   VDD VSS VNEG von clamp g_clamp nb_ls
xclamp VNEG VSS g_clamp VDD nb_clamp
xls0   VDD VSS VNEG von arm0 G_S1 nb_ls
xls1   VDD VSS VNEG von arm1 G_H1 nb_ls
xls2   VDD VSS VNEG von arm2 G_S2 nb_ls
xls3   VDD VSS VNEG von arm3 G_H2 nb_ls

* wells of the drawn shifters, from the layout's well rectangles
* Magic extracts no well junctions, so each shifter's p-well at VNEG and its deep n-well hang here.
xpw_lsc  VNEG VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=190.7 perim=57.5
xdnw_lsc VSS  VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=406.5 perim=80.7
xpw_ls0  VNEG VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=190.7 perim=57.5
xdnw_ls0 VSS  VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=406.5 perim=80.7
xpw_ls1  VNEG VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=190.7 perim=57.5
xdnw_ls1 VSS  VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=406.5 perim=80.7
xpw_ls2  VNEG VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=190.7 perim=57.5
xdnw_ls2 VSS  VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=406.5 perim=80.7
xpw_ls3  VNEG VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=190.7 perim=57.5
xdnw_ls3 VSS  VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=406.5 perim=80.7

* switch
xspdt ANT RF1 RF2 G_S1 G_H1 G_S2 G_H2 VDD VSS nb_spdt

* wire loads
cw_vneg  VNEG  VSS 60f   $ rail strap to the reservoir, clamp, shifters and divider
cw_tap   tap   VSS 5f    $ divider tap to the comparator, kept short
cw_inn   inn   VSS 5f    $ replica to the comparator, drawn like the tap
cw_strb  strobe VSS 10f
cw_cmp   cmp   VSS 5f
cw_boost boost VSS 8f   $ buffer to the boost latch
cw_b1    b1    VSS 15f   $ plate drive to the flying cap
cw_b2    b2    VSS 15f
cw_b3    b3    VSS 15f
cw_b4    b4    VSS 15f
cw_von   von   VSS 20f
cw_gs1   G_S1  VSS 30f   $ gate feeds run to the switch
cw_gh1   G_H1  VSS 30f
cw_gs2   G_S2  VSS 30f
cw_gh2   G_H2  VSS 30f
cw_gcl   g_clamp VSS 10f
.ends namib_analog
