* comparator: StrongARM latch with NOR SR latch

.subckt comparator vdda vssa inp inn clk q qb

* tail and input pair
xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ fast tail, off while clk is low
xinp dinp inp tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2 um2 per side keeps the offset well under 20 mV
xinn dinn inn tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to xinp

* regenerative latch
xlnp latn latp dinp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ minimum length for regeneration speed
xlnn latp latn dinn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to xlnp
xlpp latn latp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ restores the winning side to vdda
xlpn latp latn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to xlpp

* precharge
xrlp latn clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ resets within a few ns
xrln latp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ resets within a few ns
xrdp dinp clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clears memory on the pair drains
xrdn dinn clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clears memory on the pair drains

* buffers
* Inverters sit between the latch and the SR latch, because the SR latch's state-dependent input
* capacitance would otherwise load the two latch nodes unequally and add an offset that follows
* the previous decision.
xbpp setp latn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small load on the latch node
xbpn setp latn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ small load on the latch node
xbnp setn latp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to xbpp
xbnn setn latp vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ matched to xbpn

* SR latch
* setp rises when inp is above inn, which sets q.
xsqp1 sq setn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ NOR stack, twice the NMOS width
xsqp2 q qb sq vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ NOR stack
xsqn1 q setn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ NOR pull-down
xsqn2 q qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ NOR pull-down
xsbp1 sb setp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ NOR stack, twice the NMOS width
xsbp2 qb q sb vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ NOR stack
xsbn1 qb setp vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ NOR pull-down
xsbn2 qb q vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ NOR pull-down

.ends
