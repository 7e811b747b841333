* test cell, extracted
.subckt cell A B Y VDD VSS
X0 y a VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=1 l=0.15
X1 VSS a y VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=3 as=0.4 ps=4 w=1 l=0.15
X2 y a VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 w=2 l=0.15
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2 pd=2 as=2 ps=20 w=0.42 l=0.15
X4 y b VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15 m=3 mult=3
X5 VDD b y VDD sky130_fd_pr__pfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X6 y VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 y a 1e-15
Cw1 a y 2e-15
Cw2 y y 5e-15
Cw3 y VSS 3e-15
.ends cell
