* bias: cascoded constant-gm reference with start-up, three 10 uA outputs and a temperature-shaped DAC current

.subckt bias vdda vssa ib_gm ib_int ib_rip ib_dac

* core
xn1 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit, near weak inversion at 2.5 uA
xn2 nmid vbn nsrc vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 m=4 mult=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ four units for K of 4
xnc2 vbp vbnc nmid vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ cascode, holds xn2's drain off vdda
xr1 nsrc vssa vssa sky130_fd_pr__res_high_po w=0.69 l=41 $ 20 kOhm sets 2.5 uA per branch
xp1 pa vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ mirror unit, wide for headroom at ss and 1.62 V
xpc1 vbn vbpc pa vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ cascode unit
xp2 pb vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ mirror unit
xpc2 vbp vbpc pb vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ cascode unit, low-voltage diode with xp2

* cascode gates
* Each cascode gate sits one V_GS plus a resistor drop from its rail, so the
* mirror devices keep about 0.2 V across them and the cascode gates follow V_GS over corners.
xp3 vbnc vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 2.5 uA into the NMOS cascode diode
xnc3 vbnc vbnc ncs vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matched to xnc2
xr2 ncs vssa vssa sky130_fd_pr__res_high_po w=0.35 l=78 $ 80 kOhm, about 0.2 V under the NMOS cascodes
xr3 vdda pcs vssa sky130_fd_pr__res_high_po w=0.35 l=98 $ 100 kOhm, about 0.25 V across the PMOS mirror devices
xpc3 vbpc vbpc pcs vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matched to the PMOS cascodes
xn3 vbpc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 2.5 uA out of the PMOS cascode diode

* start-up
xps1 stg vssa vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=15 nf=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak pull-up, under 1 uA
xns1 stg vbn vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ about ten times the pull-up once vbn is up
xns2 vbp stg vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls vbp down while the core is off
xns3 vbpc stg vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ opens the PMOS cascodes while the core is off

* outputs, four cascoded mirror units each
xpg1 pg vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=4 mult=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA
xpg2 ib_gm vbpc pg vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=4 mult=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ cascode
xpi1 pi vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=4 mult=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA
xpi2 ib_int vbpc pi vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=4 mult=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ cascode
xpr1 pr vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=4 mult=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA
xpr2 ib_rip vbpc pr vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=4 mult=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ cascode

* DAC current
* The trim's input-referred step is the DAC current over the main pair's gm, and that gm
* stays flat while the core current rises with temperature. ib_dac is therefore one core
* unit plus V_GS / R, which falls with temperature. xpd1 feeds four units into the diode xnd
* and its resistor, xpo1 sources five, and the copy xno of the diode current is taken back.
* xnd runs nearly starved when cold, which bends ib_dac down at -40 C against the aux
* pair's extra gain there.
xpd1 pd vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=4 mult=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 10 uA
xpd2 vd vbpc pd vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=4 mult=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ cascode
xnd vd vd vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 m=2 mult=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ takes what the resistor leaves
xrc vd vssa vssa sky130_fd_pr__res_high_po w=0.35 l=83 $ 85 kOhm, V_GS / R
xpo1 po vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=5 mult=5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 12.5 uA
xpo2 ib_dac vbpc po vdda sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 m=5 mult=5 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ cascode
xno ib_dac vd vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 m=2 mult=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ copy of xnd

.ends
