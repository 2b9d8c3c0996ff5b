* transconductor_core: the drawn part of the transconductor, its pair, folding branches, aux pair, CMFB sense and CH1

.subckt transconductor_core vdda vssa inp inn auxp auxn chp chn vgp vgn vbn vbp vbnc npc vbn0 vref cmsum cmref

* input pair, n-well on the common source
xtail tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 m=38 mult=38 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 190 uA, long against the supply with 0.35 V across it at ss_cold
xinp bota inp tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=36 mult=36 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; weak inversion at 95 uA, PMOS for a third of the NMOS flicker
xinn botb inn tail tail sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=36 mult=36 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; matched to xinp

* degenerated sinks
xsinka bota vbn sinksa vssa sky130_fd_pr__nfet_01v8 w=5 l=2 m=35 mult=35 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; 175 uA, pair plus aux plus branch
xsinkb botb vbn sinksb vssa sky130_fd_pr__nfet_01v8 w=5 l=2 m=35 mult=35 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; matched to xsinka
xrsa sinksa vssa vssa sky130_fd_pr__res_high_po w=0.35 l=39.2 m=35 mult=35 ; 35 units in parallel, 1.1 kOhm
xrsb sinksb vssa vssa sky130_fd_pr__res_high_po w=0.35 l=39.2 m=35 mult=35 ; matched to xrsa

* NMOS cascodes
xcasna outn vbnc bota vssa sky130_fd_pr__nfet_01v8 w=10 l=1 m=9 mult=9 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 45 uA, nine cascode units
xcasnb outp vbnc botb vssa sky130_fd_pr__nfet_01v8 w=10 l=1 m=9 mult=9 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; matched to xcasna

* top sources and PMOS cascodes
xtopa topa vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 m=7 mult=7 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; fixed 35 uA of the 45 uA
xtopb topb vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 m=7 mult=7 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; matched to xtopa
xtopca topa cmref vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 m=6 mult=6 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; about 10 uA from the CMFB
xtopcb topb cmref vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=2 m=6 mult=6 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; matched to xtopca
xcaspa outn npc topa vdda sky130_fd_pr__pfet_01v8 w=10 l=1 m=9 mult=9 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; 45 uA, nine cascode units
xcaspb outp npc topb vdda sky130_fd_pr__pfet_01v8 w=10 l=1 m=9 mult=9 as=2.9 ad=2.9 ps=20.58 pd=20.58 ; matched to xcaspa

* aux pair into the fold nodes
xtaila auxsa vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 m=7 mult=7 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 35 uA, covers the 24 uA full-scale swing
xtailb auxsb vbp vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=4 m=7 mult=7 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; matched to xtaila
xauxp botb auxp auxsa auxsa sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=40 mult=40 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; wide for a low V_SG at ss, drain on the outp side
xauxn bota auxn auxsb auxsb sky130_fd_pr__pfet_01v8 w=5 l=0.18 m=40 mult=40 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; matched to xauxp
xrdeg auxsa auxsb vssa sky130_fd_pr__res_high_po w=0.35 l=14.1 ; 15 kOhm, aux gm 1/15 of the main gm, body on the substrate as drawn

* CMFB tails
xcmta cmsa vbn0 vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 5 uA tail
xcmtb cmsb vbn0 vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.58 pd=40.58 ; 5 uA tail

* CMFB sense pairs
* The reference halves feed cmref, which drives the CMFB share of the top
* sources. A higher common mode takes current from cmref and so from the top.
xcmp cmsum vgp cmsa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=16 mult=16 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; wide for a low V_GS, the tail keeps 0.1 V at ss
xcmra cmref vref cmsa vssa sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=16 mult=16 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; matched to xcmp
xcmn cmsum vgn cmsb vssa sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=16 mult=16 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; matched to xcmp
xcmrb cmref vref cmsb vssa sky130_fd_pr__nfet_01v8 w=5 l=0.25 m=16 mult=16 as=1.45 ad=1.45 ps=10.58 pd=10.58 ; matched to xcmp

* CH1, NMOS only
* At ss_cold a pfet_01v8 is off at the 0.72 V virtual ground, so CH1 is NMOS
* alone, sized for 1.2 kOhm there (0.3 kOhm at tt).
xch1 outp chp vgp vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; straight path when chp=1
xch2 outn chp vgn vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; straight path when chp=1
xch3 outp chn vgn vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; crossed path when chp=0
xch4 outn chn vgp vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58 ; crossed path when chp=0

.ends transconductor_core
