* ripple_loop: sense capacitors, CH3, folded-cascode integrator on 2 x 70 pF

.subckt ripple_loop vdda vssa outp outn chp chn fast fastb rst rstb ripp ripn ib

* sense capacitors
xcsp outp ap sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF
xcsn outn an sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF

* fast mode
xcfp outp xfp sky130_fd_pr__cap_mim_m3_1 w=50.35 l=50.35 $ 5.1 pF
xcfn outn xfn sky130_fd_pr__cap_mim_m3_1 w=50.35 l=50.35 $ 5.1 pF
xnfp xfp fast ap vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, it loads the chopped node when off
xnfn xfn fast an vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xntp xfp fastb sref vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ ties the idle plate to the summing-node level
xntn xfn fastb sref vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ same for the other side

* CH3
xnc1 ap chp sp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum for charge injection, NMOS only at the 0.25 V summing level
xnc2 an chp sn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xnc3 ap chn sn vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xnc4 an chn sp vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* integrating capacitors
xcip sp ripn sky130_fd_pr__cap_mim_m3_1 w=186.94 l=186.94 $ 70 pF
xcin sn ripp sky130_fd_pr__cap_mim_m3_1 w=186.94 l=186.94 $ 70 pF

* differential reset
xnr1 ripp rst ripn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ output short
xpr1 ripp rstb ripn vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ conducts near the rails, where the NMOS is weak
xnr2 sp rst sn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ summing-node short, NMOS only like CH3

* bias
xnb ib ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 mult=4 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 2.5 uA units, weak inversion
xnm1 vbp ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 2.5 uA
xpbd vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ PMOS unit, 2.5 uA
xpm2 vcn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2.5 uA for the NMOS cascode bias
xnca vcn vcn nx vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ cascode replica at the cascode current density
xncb nx vcn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drops about 0.2 V for the folding sinks
xnm3 vcp ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 2.5 uA for the PMOS cascode bias
xpca vcp vcp px vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ cascode replica
xpcb px vcp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drops about 0.2 V for the loads
xpm4 sref vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2.5 uA into the summing-level resistor
xrsr sref vssa vssa sky130_fd_pr__res_high_po w=0.35 l=108 $ 100 kOhm, summing nodes at 0.25 V leave the PMOS pair room at 1.62 V

* input pair and tail
xpt tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 mult=5 m=5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 12.5 uA
xp1 fp sp tail vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 mult=4 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 32 um2 for the 4 mV offset target, short for headroom
xp2 fn sn tail vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 mult=4 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matched to xp1

* folding sinks and NMOS cascodes
xn3 fp ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 mult=4 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA
xn4 fn ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 mult=4 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA
xn5 ripn vcn fp vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 3.75 uA at the replica density
xn6 ripp vcn fn vssa sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ matched to xn5

* PMOS loads and cascodes
xp7 un cmfb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 mult=3 m=3 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 3.75 uA at balance
xp8 up cmfb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 mult=3 m=3 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to xp7
xp9 ripn vcp un vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ cascode at the replica density
xp10 ripp vcp up vdda sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ matched to xp9

* output CMFB sense and reference
xrsp ripp cm vssa sky130_fd_pr__res_high_po w=0.35 l=6460 $ 6 MOhm, long so the sense costs little gain
xrsn ripn cm vssa sky130_fd_pr__res_high_po w=0.35 l=6460 $ matched to xrsp
xcmp ripp cm sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF bypass
xcmn ripn cm sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ matched to xcmp
xrr1 vdda ref vssa sky130_fd_pr__res_high_po w=0.35 l=970 $ vdda/2 divider, 1 uA
xrr2 ref vssa vssa sky130_fd_pr__res_high_po w=0.35 l=970 $ other half

* output CMFB amplifier
xnet etail ib vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 2.5 uA
xnea dump cm etail vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ sense side
xneb cmfb ref etail vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ reference side drives the loads
xpec cmfb cmfb vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ load unit, loads are 3 x 1.25 uA
xped dump dump vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ balances xpec

* summing-node common-mode loop
xpst stail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2.5 uA
xpsa vc sp stail vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ senses sp, gate only
xpsb vc sn stail vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ senses sn
xpsc nd sref stail vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 mult=2 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ reference side
xnsd nd nd vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ mirror diode
xnse vc nd vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ mirror output, vc rests near the summing level

* Matched injection into the summing nodes. The NMOS of each pair sources and the PMOS sinks, so the
* injected current follows the leakage in either direction and stays near zero when there is none.
xnip vc vc sp vssa sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ long, pA-level conduction
xnin vc vc sn vssa sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to xnip
xpip vc vc sp vc sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ well on vc, so no well leakage reaches sp
xpin vc vc sn vc sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to xpip

.ends
