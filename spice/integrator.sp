* integrator: two-stage Miller OTA with CMFB, 2 x 28 pF and differential reset

.subckt integrator vdda vssa vgp vgn outp outn rst rstb ib

* bias and tail
xnb ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ diode for the 10 uA input
xnt tail ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 mult=4 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 40 uA, low saturation voltage under the 0.8 V input

* input pair
xn1 xa vgp tail vssa sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 mult=20 m=20 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ weak inversion at 20 uA, long for first-stage gain
xn2 xb vgn tail vssa sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 mult=20 m=20 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ matched to xn1

* first-stage loads, gates from CMFB
xp3 xa cmfb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 mult=4 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 20 uA, long for first-stage gain
xp4 xb cmfb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 mult=4 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to xp3

* second stage
xp5 outp xa vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 mult=24 m=24 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ gm near 0.9 mS at 70 uA, long for gain
xp6 outn xb vdda vdda sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 mult=24 m=24 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ matched to xp5
xn7 outp ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 mult=10 m=10 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 70 uA sink, long for gain
xn8 outn ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 mult=10 m=10 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matched to xn7

* Miller compensation
xrzp xa zp vssa sky130_fd_pr__res_high_po w=1 l=7 $ 2.7 kOhm, about 2.5/gm2, puts the zero near 50 MHz above the crossover with or without Cfast
xrzn xb zn vssa sky130_fd_pr__res_high_po w=1 l=7 $ matched to xrzp
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ sets the unity-gain frequency with gm of the pair
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47 $ matched to xccp

* CMFB sense and reference
xrsp outp cm vssa sky130_fd_pr__res_high_po w=0.35 l=1100 $ 1 MOhm, light load on the second stage
xrsn outn cm vssa sky130_fd_pr__res_high_po w=0.35 l=1100 $ matched to xrsp
xcsp outp cm sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ bypass for a fast common-mode path
xcsn outn cm sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to xcsp
xrr1 vdda ref vssa sky130_fd_pr__res_high_po w=0.35 l=700 $ half of the vdda/2 divider, 1.4 uA
xrr2 ref vssa vssa sky130_fd_pr__res_high_po w=0.35 l=700 $ other half

* CMFB amplifier
xnet etail ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA tail
xnea cmfb cm etail vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ sense side
xneb pb ref etail vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ reference side
xpec cmfb cmfb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ one load unit, so the loads run at 4 x 5 uA
xped pb pb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ balances xpec

* integrating capacitors
xcip vgp outn sky130_fd_pr__cap_mim_m3_1 w=118.17 l=118.17 $ 28 pF
xcin vgn outp sky130_fd_pr__cap_mim_m3_1 w=118.17 l=118.17 $ 28 pF

* differential reset
xnr1 outp rst outn vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 mult=3 m=3 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ wide, at ss -40 C the mid-rail level leaves it little overdrive and the PMOS none
xpr1 outp rstb outn vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ conducts only near the rails, where the NMOS is weak
xnr2 vgp rst vgn vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 mult=3 m=3 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ virtual-ground short, wide for the same reason
xpr2 vgp rstb vgn vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ pair of xnr2

* The first-stage outputs are shorted as well during reset. Otherwise the full open-loop gain acts on
* the offset and the output short holds a difference of about 0.2 V, which survives the release.
xnr3 xa rst xb vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum, the nodes move little

.ends
