* nb_cres: VNEG reservoir
.subckt nb_cres VNEG VSS

* stacked MIM
* 42 units of 30 x 30 um a layer, both layers over the same area: 84 x 1.8 pF, about 150 pF at tt
* The upper device is turned over so that met4, its bottom plate, is the lower device's top plate
* at VNEG, and met5 goes to VSS.
xc1 VNEG VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=42
xc2 VSS VNEG sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=42
.ends nb_cres
