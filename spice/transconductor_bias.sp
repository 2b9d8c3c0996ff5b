* transconductor_bias: bias lines, cascode gates, CMFB reference and CMFB loads of the transconductor

.subckt transconductor_bias vdda vssa ib vbn vbp vbnc npc vbn0 vref cmsum cmref

* bias lines
* ib sets a plain NMOS line, which pulls the PMOS reference. At ss_cold the
* PMOS diode leaves its NMOS only 0.3 V, too little for degeneration or a
* cascode. The line is long and in strong inversion, because its relative
* current noise reaches the input through the 16 mV that the trim cancels.
xnb ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=8 m=2 mult=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 10 uA diode, two 5 uA units
xnpb vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=8 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 5 uA into the PMOS reference
xpb vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 5 uA PMOS unit, long and wide for a low vdsat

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
