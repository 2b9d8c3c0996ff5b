* test case: the schematic that gives the port order
.subckt cell vss out
+ bias
x1 out bias a vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=3
.ends cell
