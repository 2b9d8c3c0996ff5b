* Input path for the AC benches: pins, transconductor with CH1 static, trim DAC, integrator
* Deck parameters: vos_mv

* Newton from the zero guess never converges on the servo loop, so every operating point of
* the SAR search goes straight to gmin stepping, which reaches the same solution in half the time.
.option noopiter

* supply, one rail for analog and logic
Vsupply vsup 0 DC {vdd} AC 0
Rvdda vsup vdda 0.5
Rvddd vsup vddd 0.5
Cvdda vdda 0 100p

* filter pins: offset plus a differential AC source, 10 kOhm per side
.param vcm={vdd / 8}
Vinp sp 0 DC {vcm + vos_mv * 0.5m} AC 0.5
Vinn sn 0 DC {vcm - vos_mv * 0.5m} AC 0.5 180
Rsp sp inp 10k
Rsn sn inn 10k

* static controls through kit buffers: CH1 straight, trim done, integrator running, ripple loop held, code from the search
Vhigh hi_src 0 {vdd}
Vlow lo_src 0 0
Xbhi hi_src 0 0 vddd vddd chp sky130_fd_sc_hd__buf_2
Xblo lo_src 0 0 vddd vddd chn sky130_fd_sc_hd__buf_2
Xbrst lo_src 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2
Xbrstb hi_src 0 0 vddd vddd int_rstb sky130_fd_sc_hd__buf_2
Xbrip hi_src 0 0 vddd vddd rip_rst sky130_fd_sc_hd__buf_2
Xbripb lo_src 0 0 vddd vddd rip_rstb sky130_fd_sc_hd__buf_2
Xbfast lo_src 0 0 vddd vddd fast sky130_fd_sc_hd__buf_2
Xbfastb hi_src 0 0 vddd vddd fastb sky130_fd_sc_hd__buf_2
Xbtrim hi_src 0 0 vddd vddd trimmed sky130_fd_sc_hd__buf_2
Vcode0 c0_src 0 0
Vcode1 c1_src 0 0
Vcode2 c2_src 0 0
Vcode3 c3_src 0 0
Vcode4 c4_src 0 0
Vcode5 c5_src 0 0
Xbc0 c0_src 0 0 vddd vddd code0 sky130_fd_sc_hd__buf_2
Xbc1 c1_src 0 0 vddd vddd code1 sky130_fd_sc_hd__buf_2
Xbc2 c2_src 0 0 vddd vddd code2 sky130_fd_sc_hd__buf_2
Xbc3 c3_src 0 0 vddd vddd code3 sky130_fd_sc_hd__buf_2
Xbc4 c4_src 0 0 vddd vddd code4 sky130_fd_sc_hd__buf_2
Xbc5 c5_src 0 0 vddd vddd code5 sky130_fd_sc_hd__buf_2

* blocks, with ammeters between CH1 and the integrator input
.include ../spice/transconductor.sp
Xbias vdda 0 ib_gm ib_int ib_rip ib_dac bias
Xgm vdda 0 inp inn auxp auxn chp chn vgp_gm vgn_gm ib_gm transconductor
Vmp vgp_gm vgp 0
Vmn vgn_gm vgn 0
Xdac vdda 0 code0 code1 code2 code3 code4 code5 trimmed ripp ripn auxp auxn ib_dac trim_dac
Xint vdda 0 vgp vgn outp outn int_rst int_rstb ib_int integrator
Xrip vdda 0 outp outn chp chn fast fastb rip_rst rip_rstb ripp ripn ib_rip ripple_loop
Cw_vgp vgp 0 30f
Cw_vgn vgn 0 30f
Cw_outp outp 0 40f
Cw_outn outn 0 40f

* The modulator's own feedback keeps the integrator in range, which an AC bench
* lacks, so a differential servo with a 1e6 s time constant holds the operating
* point. At 1 Hz and above it takes no part.
Esense sdiff 0 outp outn 1
Rservo sdiff servo 1meg
Cservo servo 0 1
Gservop vgp 0 servo 0 1m
Gservon 0 vgn servo 0 1m
