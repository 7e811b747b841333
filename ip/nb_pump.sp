* nb_pump: cross-coupled negative charge pump
.subckt nb_pump VSS B1 B2 VNEG VDD W1 W2 N1 N2

* flying caps
* 22 x 22 um, about 1 pF: 40 uA/V of ideal k at 40 M transfers/s
xcf1 F1 B1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcf2 F2 B2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* ground switches
* Each sits in its own n-well, switched to the higher of its F and VSS, because with the body
* at VDD the body effect left F 0.3 V above ground at tt.
* 40 um because the gate only reaches VNEG late in a transfer, which leaves little overdrive at slow.
xp1 F1 F2 VSS N1 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=23.16 ps=27.4
xp2 F2 F1 VSS N2 sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=23.16 ps=27.4

* n-well switches, minimum size
xv1a N1 VSS F1 N1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xv1b N1 F1 VSS N1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xv2a N2 VSS F2 N2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xv2b N2 F2 VSS N2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output switches
* 10 um: about 2 kohm at slow, so a transfer settles well inside 25 ns
xn1 F1 F2 VNEG W1 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xn2 F2 F1 VNEG W2 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* well switches, each p-well to the lower of its F and VNEG
* minimum size, they only carry junction and well charge
xw1a W1 VNEG F1 W1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw1b W1 F1 VNEG W1 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw2a W2 VNEG F2 W2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xw2b W2 F2 VNEG W2 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The switched wells W1, W2, N1 and N2 are ports, because the kit's well diodes sit on them and
* Magic does not extract those diodes. The parent carries them beside the instance.
.ends nb_pump
