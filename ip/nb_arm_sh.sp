* nb_arm_sh: shunt arm, four stacked nfet_01v8 with diode body bias
.subckt nb_arm_sh A B G VDD VSS

* stack
* 200 um a device (40 x 5 um): isolation needs only tens of ohm, and the off arm loads the on throw
xm1 A  g1 n1 b1 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.5 pd=212 ps=223
xm2 n1 g2 n2 b2 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.5 pd=212 ps=223
xm3 n2 g3 n3 b3 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.5 pd=212 ps=223
xm4 n3 g4 B  b4 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.5 pd=212 ps=223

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
* Kept small for now. Its 10 kohm or so in series with the well capacitance costs about 0.07 dB
* at 1.9 GHz (ss, 85 C), and a wider switch has not been checked yet.
xs1 b1 g1 n1 b1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs2 b2 g2 n2 b2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs3 b3 g3 n3 b3 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
xs4 b4 g4 B  b4 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* wells
* a 21 x 9 um p-well a device, one deep n-well under the arm, fed through 50 kohm as in nb_arm_ser
xpw1 b1 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=190 perim=60
xpw2 b2 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=190 perim=60
xpw3 b3 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=190 perim=60
xpw4 b4 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=190 perim=60
xdnw VSS dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=1100 perim=140
xrdnw VDD dnw VSS sky130_fd_pr__res_high_po w=0.69 l=106

* wire loads
cw_a  A  VSS 8f    $ RF strap along the stack
cw_n1 n1 VSS 6f    $ strap between devices
cw_n2 n2 VSS 6f
cw_n3 n3 VSS 6f
cw_b  B  VSS 8f
cw_g  G  VSS 10f   $ gate feed to the four resistors
.ends nb_arm_sh
