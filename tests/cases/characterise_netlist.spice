* test input for tests/test_model_characterise.py: two small subcircuits as signoff writes them
.subckt integrator vdda vssa vgp vgn outp outn rst rstb ib
xnb ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xcip vgp outn sky130_fd_pr__cap_mim_m3_1 w=118.17 l=118.17
xcin vgn outp sky130_fd_pr__cap_mim_m3_1 w=118.17 l=118.17
.ends integrator
.subckt comparator vdda vssa inp inn clk q qb
xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xinp dinp inp tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends comparator
