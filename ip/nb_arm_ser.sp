* nb_arm_ser: series arm, four stacked nfet_01v8 with diode body bias
.subckt nb_arm_ser A B G VDD VSS

* stack
* 750 um a device (150 x 5 um) keeps the four in series near 6 ohm at ss, 85 C
xm1 A  g1 s1 b1 sky130_fd_pr__nfet_01v8 w=750 l=0.15 nf=150 ad=108.75 as=110.2 pd=794 ps=804
xm2 n1 g2 s2 b2 sky130_fd_pr__nfet_01v8 w=750 l=0.15 nf=150 ad=108.75 as=110.2 pd=794 ps=804
xm3 n2 g3 s3 b3 sky130_fd_pr__nfet_01v8 w=750 l=0.15 nf=150 ad=108.75 as=110.2 pd=794 ps=804
xm4 n3 g4 B  b4 sky130_fd_pr__nfet_01v8 w=750 l=0.15 nf=150 ad=108.75 as=110.2 pd=794 ps=804

* straps between devices
* 2 squares of met4 each, about 0.1 ohm
rs1 s1 n1 sky130_fd_pr__res_generic_m4 w=20 l=40
rs2 s2 n2 sky130_fd_pr__res_generic_m4 w=20 l=40
rs3 s3 n3 sky130_fd_pr__res_generic_m4 w=20 l=40

* gate resistors
* 50 kohm: the gate follows the channel at RF, and the gate network settles in well under 1 us
xrg1 G g1 VSS sky130_fd_pr__res_high_po w=0.69 l=106
xrg2 G g2 VSS sky130_fd_pr__res_high_po w=0.69 l=106
xrg3 G g3 VSS sky130_fd_pr__res_high_po w=0.69 l=106
xrg4 G g4 VSS sky130_fd_pr__res_high_po w=0.69 l=106

* drain-source resistors
* 20 kohm: DC path and stack sharing, far above the off reactance at 0.9 GHz
xrd1 A  n1 VSS sky130_fd_pr__res_high_po w=0.69 l=42
xrd2 n1 n2 VSS sky130_fd_pr__res_high_po w=0.69 l=42
xrd3 n2 n3 VSS sky130_fd_pr__res_high_po w=0.69 l=42
xrd4 n3 B  VSS sky130_fd_pr__res_high_po w=0.69 l=42

* body diodes
* The n+ of each diode is drawn as a 2 x 2 um diffusion in the well, tied to the gate. It is
* simulated through an nfet_01v8 with drain, gate and source tied (2 um2 a side), because the
* kit's diode_pw2nd_05v5 stops the transient here (timestep too small in the shunt arm).
xdb1 g1 g1 g1 b1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=2 as=2 pd=6 ps=6
xdb2 g2 g2 g2 b2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=2 as=2 pd=6 ps=6
xdb3 g3 g3 g3 b3 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=2 as=2 pd=6 ps=6
xdb4 g4 g4 g4 b4 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=2 as=2 pd=6 ps=6

* body switches
* Kept small. A 4 um wide switch at l=0.15 cost 0.07 dB more at 1.9 GHz, and l=4 saved nothing.
xs1 b1 g1 n1 b1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs2 b2 g2 n2 b2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs3 b3 g3 n3 b3 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs4 b4 g4 B  b4 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* wells
* a 37 x 14 um p-well a device, one deep n-well under the arm
* The deep n-well is fed through 50 kohm rather than tied to VDD. Tied, the p-well junctions sat
* from the bodies to an RF ground and cost about 0.25 dB at 1.9 GHz.
xpw1 b1 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=525 perim=103
xpw2 b2 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=525 perim=103
xpw3 b3 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=525 perim=103
xpw4 b4 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=525 perim=103
xdnw VSS dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=2900 perim=220
xrdnw VDD dnw VSS sky130_fd_pr__res_high_po w=0.69 l=106

* wire loads
cw_a  A  VSS 18f   $ wide RF strap along the stack
cw_n1 n1 VSS 12f   $ strap between devices
cw_n2 n2 VSS 12f
cw_n3 n3 VSS 12f
cw_b  B  VSS 18f
cw_g  G  VSS 10f   $ gate feed to the four resistors
.ends nb_arm_ser
