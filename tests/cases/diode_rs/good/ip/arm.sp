* test input: one arm with a kit body diode, a well diode and a deep n-well diode
.subckt arm a b g vdd vss
xm1 a g b w sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdb1 w g sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8
xpw1 w vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=420
+ perim=88
xdnw vss vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=2400 perim=200
.ends arm
