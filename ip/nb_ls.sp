* nb_ls: level shifter from 0/VDD to VNEG/VON
.subckt nb_ls VDD VSS VNEG VON IN OUT

* input inverter
xni inb IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4
xpi inb IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.2 ps=2.2

* pull-up pair
* 8 um wide so that 1.62 V of gate drive at ss, -40 C overpowers the long latch devices
xp1 x IN  VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.3 as=2.3 pd=16.6 ps=16.6
xp2 y inb VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.3 as=2.3 pd=16.6 ps=16.6

* latch to VNEG
* l=4 um keeps these weak, because their gates see the full 3.2 V of VDD to VNEG
xn1 x y VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4
xn2 y x VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4

* output inverter
* sized for the 224 uA that a series arm's four 50 kohm gate resistors draw at a throw change
xpo OUT x VON  VON  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xno OUT x VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6

.ends nb_ls
