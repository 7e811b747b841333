* test cell whose device has no width
.subckt cell A Y VSS
X0 y a VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=2 as=0.1 ps=1 l=0.15
.ends cell
