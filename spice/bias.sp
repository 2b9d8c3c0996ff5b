* bias: constant-gm reference with start-up and four 10 uA outputs

.subckt bias vdda vssa ib_gm ib_int ib_rip ib_dac

* core
xn1 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit, near weak inversion at 2.5 uA
xn2a vbp vbn nsrc vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four units for K of 4
xn2b vbp vbn nsrc vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four units for K of 4
xn2c vbp vbn nsrc vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four units for K of 4
xn2d vbp vbn nsrc vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ four units for K of 4
xr1 nsrc vssa vssa sky130_fd_pr__res_high_po w=0.69 l=45 $ 22 kOhm sets 2.5 uA per branch
xp1 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ mirror unit, wide for headroom at ss and 1.62 V
xp2 vbn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ mirror unit

* start-up
xps1 stg vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak pull-up, under 1 uA
xns1 stg vbn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ overpowers the pull-up once vbn is up
xns2 vbp stg vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls vbp down while the core is off

* outputs, four mirror units each
xpg1 ib_gm vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA
xpi1 ib_int vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA
xpr1 ib_rip vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA
xpd1 ib_dac vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA

.ends
