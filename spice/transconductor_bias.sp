* transconductor_bias: bias lines, cascode gates, CMFB reference and CMFB loads of the transconductor

.subckt transconductor_bias vdda vssa ib vbn vbp vbnc npc vbn0 vref cmsum cmref

* regulated PMOS reference
* xpb's drain is held near the tail node by the common-gate xpf, and xpf's
* drain drives vbp. xpb then sees the same source-drain swing with vdda as the
* PMOS copies, so the loop sets vbp for a flat copy current, and xnpb keeps a
* fixed drain voltage. xns is the only sink on the moving node, at a tenth of
* the current.
xnb ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=8 m=2 mult=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 10 uA diode, two 5 uA units
xnpb refdrain ib vssa vssa sky130_fd_pr__nfet_01v8 w=9 l=8 as=2.61 ad=2.61 ps=18.58 pd=18.58 ; 4.5 uA, nine tenths of a unit
xns vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; 0.5 uA loop current
xpb refdrain vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 5 uA PMOS unit, as the copies
xpf vbp vref8 refdrain refdrain sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; input-pair current density on vdda/9, puts refdrain at the tail node

* start-up
* While xpb is off, refdrain sits low, start rises and xsu pulls vbp down.
* Running, refdrain holds start near vssa.
xsp start vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=15 as=0.15 ad=0.15 ps=1.58 pd=1.58 ; weak pull-up, well under 1 uA
xsd start refdrain vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 ; detector, ten times the pull-up
xsu vbp start vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 ; pull-down, off in operation

* Each degenerated NMOS unit (w=5 l=2, 5 uA) sits on its own share of a 40 kOhm
* res_high_po unit, so the sinks carry the PMOS unit current times the unit
* ratio and their own noise is divided by the degeneration.
xpnd vbn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 5 uA
xnd vbn vbn nds vssa sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; degenerated unit diode
xrnd nds vssa vssa sky130_fd_pr__res_high_po w=0.35 l=39.2 ; 40 kOhm unit, 0.2 V

* NMOS cascode gate
* The fold nodes sit at twice the sink degeneration drop, which leaves the
* sinks about 0.2 V whatever ib and the resistor corner do.
xpnc vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 5 uA
xnc vbnc vbnc ncs vssa sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; cascode unit at the cascode current density
xrnc ncs vssa vssa sky130_fd_pr__res_high_po w=0.35 l=79.4 ; 80 kOhm, two units

* PMOS cascode gate
xnpc npc vbn0 vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 m=2 mult=2 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 10 uA, at ss_cold this node sits near 0.2 V
xrpc vdda pcs vssa sky130_fd_pr__res_high_po w=0.35 l=29.2 ; 30 kOhm, about 0.3 V across the top sources
xpc npc npc pcs vdda sky130_fd_pr__pfet_01v8 w=10 l=1 m=2 mult=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; two cascode units at the cascode current density

* CMFB reference, 4/9 of vdda
xrref1 vdda vref1 vssa sky130_fd_pr__res_high_po w=0.35 l=100 ; 9 equal segments, 2 uA
xrref2 vref1 vref2 vssa sky130_fd_pr__res_high_po w=0.35 l=100 ; as xrref1
xrref3 vref2 vref3 vssa sky130_fd_pr__res_high_po w=0.35 l=100 ; as xrref1
xrref4 vref3 vref4 vssa sky130_fd_pr__res_high_po w=0.35 l=100 ; as xrref1
xrref5 vref4 vref vssa sky130_fd_pr__res_high_po w=0.35 l=100 ; as xrref1
xrref6 vref vref6 vssa sky130_fd_pr__res_high_po w=0.35 l=100 ; as xrref1
xrref7 vref6 vref7 vssa sky130_fd_pr__res_high_po w=0.35 l=100 ; as xrref1
xrref8 vref7 vref8 vssa sky130_fd_pr__res_high_po w=0.35 l=100 ; as xrref1
xrref9 vref8 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=100 ; as xrref1

* CMFB tails
xpcm vbn0 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 5 uA
xncm vbn0 vbn0 vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; plain diode in weak inversion, the tails have no room for more

* CMFB loads
xcml1 cmsum cmsum vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 m=2 mult=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; balances xcml2
xcml2 cmref cmref vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 m=2 mult=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 5 uA, 1:3 to each CMFB top source

.ends transconductor_bias
