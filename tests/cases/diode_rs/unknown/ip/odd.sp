* test input: a kit diode the tool has no model name for
.subckt odd a c
xd1 a c sky130_fd_pr__diode_pd2nw_05v5 area=4 perim=8
.ends odd
