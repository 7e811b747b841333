* nb_pump_wells: well junctions of one drawn nb_pump
* Magic extracts no well junctions, so they stay on the schematic beside each pump instance.
* Areas and perimeters are those of the drawn wells.
.subckt nb_pump_wells VSS VDD W1 W2 N1 N2

* switched p-wells in the deep n-well at VDD
xpw1 W1 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=98.67 perim=40.16
xpw2 W2 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=98.67 perim=40.16
xdnw VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=287.92 perim=75.4

* switched n-wells
* The kit has no n-well to substrate diode, so ps2dn stands in.
xnw1 VSS N1 sky130_fd_pr__model__parasitic__diode_ps2dn area=113.58 perim=45.08
xnw2 VSS N2 sky130_fd_pr__model__parasitic__diode_ps2dn area=113.58 perim=45.08
.ends nb_pump_wells
