* nb_clamp: VNEG discharge switch
.subckt nb_clamp VNEG VSS G VDD

* clamp device, body on VNEG
* 20 um: under 0.5 kohm at slow with G at VDD, so 167 pF settles to 1 mV in well under 2 us
xm1 VSS G VNEG VNEG sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32

* wells
* a 14 x 8 um p-well in a 20 x 14 um deep n-well at VDD
xpw VNEG VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=112 perim=44
xdnw VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=280 perim=68

* wire loads
cw_g G VSS 5f   $ gate feed from the level shifter
.ends nb_clamp
