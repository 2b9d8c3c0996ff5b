* transconductor: folded-cascode NMOS pair with aux trim pair, CMFB and CH1

.subckt transconductor vdda vssa inp inn auxp auxn chp chn vgp vgn ib

* bias reference
xnb ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=2 m=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 10 uA diode, two 5 uA units matched to the sinks
xnpb vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=2 m=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 10 uA into the PMOS diode
xpb vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 m=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; PMOS reference, two 5 uA units
xptd vbt vbp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 m=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 10 uA into the tail diode
xntd vbt vbt vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; tail reference, four 2.5 uA units

* cascode gate bias
xpnc vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 m=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 5 uA into the NMOS cascode diode
xnc vbnc vbnc ncs vssa sky130_fd_pr__nfet_01v8 w=4 l=2 m=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 ; cascode copy at the cascode current density
xrnc ncs vssa vssa sky130_fd_pr__res_high_po w=0.35 l=59 ; 60 kOhm, about 0.3 V across the sinks
xnpc vbpc ib vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=2 m=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 5 uA out of the PMOS cascode diode
xrpc vdda pcs vssa sky130_fd_pr__res_high_po w=0.35 l=64 ; 65 kOhm, about 0.32 V across the top sources
xpc vbpc vbpc pcs vdda sky130_fd_pr__pfet_01v8 w=10 l=1 m=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; one cascode unit at the cascode current density

* input pair
xtail tail vbt vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=1 m=60 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 150 uA in weak inversion, works with 0.1 V across it at ss
xinp folda inp tail vssa sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=36 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; weak inversion at 75 uA, L=0.25 for drain resistance at small Cgg
xinn foldb inn tail vssa sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=36 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; matched to xinp

* top sources and PMOS cascodes
xtopa folda vbp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 m=20 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 100 uA, long L keeps its noise gm low
xtopb foldb vbp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 m=20 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; matched to xtopa
xcaspa outn vbpc folda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 m=5 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 25 uA, five units matched to xpc
xcaspb outp vbpc foldb vdda sky130_fd_pr__pfet_01v8 w=10 l=1 m=5 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; matched to xcaspa

* NMOS cascodes and sinks
xcasna outn vbnc bota vssa sky130_fd_pr__nfet_01v8 w=10 l=2 m=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 25 uA, long L for output resistance
xcasnb outp vbnc botb vssa sky130_fd_pr__nfet_01v8 w=10 l=2 m=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; matched to xcasna
xsinka bota ib vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=2 m=8 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; fixed 40 uA of the 60 uA
xsinkb botb ib vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=2 m=8 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; matched to xsinka
xsinkca bota vcmn vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=2 m=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 20 uA from the CMFB, covers the PMOS to NMOS spread
xsinkcb botb vcmn vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=2 m=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; matched to xsinkca

* aux pair into the sink nodes
* The aux pair injects below the NMOS cascodes instead of at the folding nodes, so its gates
* can sit near 0.4 V, where the trim_dac NMOS switches still conduct at ss and 1.62 V.
xtaila auxsa vbp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 m=7 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 35 uA, covers the 24 uA full-scale swing
xtailb auxsb vbp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 m=7 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; matched to xtaila
xauxp botb auxp auxsa auxsa sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=40 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; wide for a low V_SG at ss, drain on the outp side
xauxn bota auxn auxsb auxsb sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=40 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; matched to xauxp
xrdeg auxsa auxsb vdda sky130_fd_pr__res_high_po w=0.35 l=14.1 ; 15 kOhm, aux gm 1/15 of the main gm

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

* CMFB sense pairs
xcmta cmsa ib vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=2 m=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 5 uA tail
xcmtb cmsb ib vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=2 m=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 5 uA tail
xcmp cmsum vgp cmsa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; wide for a low V_GS, the tail keeps 0.1 V at ss
xcmra cmref vref cmsa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; matched to xcmp
xcmn cmsum vgn cmsb vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; matched to xcmp
xcmrb cmref vref cmsb vssa sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; matched to xcmp
xcml1 cmsum cmsum vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 m=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 5 uA sense of the output common mode
xcml2 cmref cmref vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 m=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; balances xcml1
xcmm vcmn cmsum vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 m=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 1:1 copy into the sink diode
xcmd vcmn vcmn vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=2 m=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 5 uA, 1:4 to each CMFB sink

* CH1 transmission gates
xch1n outp chp vgp vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; straight path when chp=1
xch1p outp chn vgp vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; twice the NMOS width for equal on-resistance
xch2n outn chp vgn vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; straight path when chp=1
xch2p outn chn vgn vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; as xch1p
xch3n outp chn vgn vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; crossed path when chp=0
xch3p outp chp vgn vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; as xch1p
xch4n outn chn vgp vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 ; crossed path when chp=0
xch4p outn chp vgp vdda sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 ; as xch1p

.ends transconductor
