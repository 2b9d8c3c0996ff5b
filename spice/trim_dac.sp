* trim_dac: 6-bit current-steering trim DAC for the aux pair, with the ripple-loop input through 1/75

.subckt trim_dac vdda vssa d0 d1 d2 d3 d4 d5 trimmed ripp ripn auxp auxn ib

* reference from ib
* Low-voltage cascode: the resistor sets the cascode gates 0.1 V above the mirror
* gates, so both lower drains sit near 0.2 V and the copy into pref does not follow vdda.
xrsh ib ng vssa sky130_fd_pr__res_high_po w=0.35 l=9.6 $ 10 kOhm, 0.1 V at 10 uA
xnb nb ng vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=8 m=2 mult=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 10 uA, two 5 uA units
xnbc ng ib nb vssa sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ input cascode
xnm nm ng vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=8 m=2 mult=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ matched to xnb
xnmc pref ib nm vssa sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ matched to xnbc
xcref vdda pref sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, holds the sources' gate to vdda at high frequency

* The reference diode closes through a copy of an on switch (gate at vssa), so its drain
* sits where the unit sources' drains sit and both move with vdda alike.
xpref rsw pref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 m=40 mult=40 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 40 units of 0.25 uA, long L so the units match in strong inversion
xrep pref vssa rsw vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=40 mult=40 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 40 switch units at the switches' current density

* Each bit steers 2^k units to auxp when set and to auxn when clear, so
* auxp - auxn = (2 code - 63) R Iu and the half-LSB offset comes with the structure.
xs0 src0 pref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 m=1 mult=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 unit
xs1 src1 pref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 m=2 mult=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2 units
xs2 src2 pref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 m=4 mult=4 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 4 units
xs3 src3 pref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 m=8 mult=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 8 units
xs4 src4 pref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 m=16 mult=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 16 units
xs5 src5 pref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=8 m=32 mult=32 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 32 units

* A half unit sits at auxn while the SAR searches and moves to auxp once trimmed is
* high. The search then compares half an LSB below the level that is kept, so the
* kept residual is rounded to within half an LSB instead of truncated.
xsh srch pref vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=16 m=1 mult=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half unit, the unit device at twice its length
xph auxp trimmedb srch vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ half a switch unit
xnh auxn trimmed srch vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ matched to xph

* steering pairs, one switch unit per source unit
xp0 auxp db0 src0 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1 mult=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 switch unit
xn0 auxn d0 src0 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1 mult=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 1 switch unit
xp1 auxp db1 src1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=2 mult=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 switch units
xn1 auxn d1 src1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=2 mult=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 2 switch units
xp2 auxp db2 src2 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=4 mult=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 4 switch units
xn2 auxn d2 src2 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=4 mult=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 4 switch units
xp3 auxp db3 src3 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=8 mult=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 8 switch units
xn3 auxn d3 src3 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=8 mult=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 8 switch units
xp4 auxp db4 src4 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=16 mult=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 16 switch units
xn4 auxn d4 src4 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=16 mult=16 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 16 switch units
xp5 auxp db5 src5 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=32 mult=32 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 32 switch units
xn5 auxn d5 src5 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=32 mult=32 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 32 switch units

* code complements
xi0p db0 d0 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum inverter
xi0n db0 d0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ minimum inverter
xi1p db1 d1 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum inverter
xi1n db1 d1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ minimum inverter
xi2p db2 d2 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum inverter
xi2n db2 d2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ minimum inverter
xi3p db3 d3 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum inverter
xi3n db3 d3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ minimum inverter
xi4p db4 d4 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum inverter
xi4n db4 d4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ minimum inverter
xi5p db5 d5 vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum inverter
xi5n db5 d5 vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ minimum inverter

xitp trimmedb trimmed vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum inverter
xitn trimmedb trimmed vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.6 pd=1.6 $ minimum inverter

* loads: 2 R Iu is the 15.9 mV LSB at the aux inputs, the common leg lifts the CM to about 0.4 V
xrlp auxp cm vssa sky130_fd_pr__res_high_po w=1 l=98 $ 31.7 kOhm, wide for matching
xrln auxn cm vssa sky130_fd_pr__res_high_po w=1 l=98 $ matched to xrlp
xrcm cm vssa vssa sky130_fd_pr__res_high_po w=1 l=24 $ 8 kOhm under both legs

* ripple loop input, 74 times the load
xrrp ripp auxp vssa sky130_fd_pr__res_high_po w=0.35 l=2400 $ 2.35 MOhm, sums (ripp - ripn) / 75
xrrn ripn auxn vssa sky130_fd_pr__res_high_po w=0.35 l=2400 $ matched to xrrp

.ends trim_dac
