* model parameters: charge into the integrator at each CH1 edge and into the ripple OTA at each CH3 edge
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/transconductor.sp"
.include "@PROBES@"
.param vos_mv=@VOS_MV@ t_ref=4u edge=1n

* supply, one rail for analog and logic
Vsupply vsup 0 {vdd}
Rvdda vsup vdda 0.5
Rvddd vsup vddd 0.5
Cvdda vdda 0 100p
Cvddd vddd 0 100p

* filter pins, offset only, 10 kOhm per side
.param vcm={vdd / 8}
Vinp sp 0 {vcm + vos_mv * 0.5m}
Vinn sn 0 {vcm - vos_mv * 0.5m}
Rsp sp inp 10k
Rsn sn inn 10k

* phase_logic drives CH1 and CH3 from ref0 at a short period, so that a few edges fit
* in a short run, and buffers the static controls as in the readout: trim_done high,
* integrator running, the code from the search, and the ripple loop in slow mode and
* out of reset after 0.5 us. rst_n clears its registers first.
Vhigh hi 0 {vdd}
Vrst rst_src 0 PWL(0 0 0.2u 0 {0.2u + edge} {vdd})
Vriprst seq_rip_rst 0 PWL(0 {vdd} 0.5u {vdd} {0.5u + edge} 0)
Vref ref_src 0 PULSE(0 {vdd} {3u - t_ref / 2} {edge} {edge} {t_ref / 2 - edge} {t_ref})
Xbrst rst_src 0 0 vddd vddd rst_n sky130_fd_sc_hd__buf_2
Xbref ref_src 0 0 vddd vddd ref0 sky130_fd_sc_hd__buf_4
Xlogic vddd 0 rst_n 0 0 ref0 0 0
+ hi 0 seq_rip_rst 0 0
+ @CODE_NETS@ 0
+ drive_out chp chn bitstream trim_done int_rst int_rstb rip_rst rip_rstb fast fastb cmp_clk
+ d0 d1 d2 d3 d4 d5 trim_limit phase_logic
Cdrive drive_out 0 50f
Cw_chp chp 0 150f
Cw_chn chn 0 150f

* blocks, with ammeters between CH1 and the integrator input
Xbias vdda 0 ib_gm ib_int ib_rip ib_dac bias
Xgm vdda 0 inp inn auxp auxn chp chn vgp_gm vgn_gm ib_gm transconductor
Vmp vgp_gm vgp 0
Vmn vgn_gm vgn 0
Xdac vdda 0 d0 d1 d2 d3 d4 d5 trim_done ripp ripn auxp auxn ib_dac trim_dac
Xint vdda 0 vgp vgn outp outn int_rst int_rstb ib_int integrator
Cw_vgp vgp 0 30f
Cw_vgn vgn 0 30f
Cw_outp outp 0 40f
Cw_outn outn 0 40f

* The ripple loop takes CH3 on the same nets with its inputs held at mid-rail, so the
* charge through its ammeters is CH3's own. Its outputs feed the trim DAC as in the readout.
Vhp hold_p 0 {vdd / 2}
Vhn hold_n 0 {vdd / 2}
Xrip vdda 0 hold_p hold_n chp chn fast fastb rip_rst rip_rstb ripp ripn ib_rip sum_pc sum_nc sum_p sum_n ripple_loop_probe
Vsp sum_pc sum_p 0
Vsn sum_nc sum_n 0
Cw_ripp ripp 0 20f
Cw_ripn ripn 0 20f

* Newton from the zero guess never converges on the servo loop, so the operating point
* goes straight to gmin stepping.
.option noopiter

* Trapezoidal integration rings on the ammeter currents after each edge, and the
* charges are fractions of a femtocoulomb.
.options method=gear reltol=1e-4

* The operating point holds the integrator with a differential servo whose 1e6 s time
* constant leaves the transient alone.
Esense sdiff 0 outp outn 1
Rservo sdiff servo 1meg
Cservo servo 0 1
Gservop vgp 0 servo 0 1m
Gservon 0 vgn servo 0 1m

.control
set num_threads=1
save v(outp) v(outn) v(ripp) v(ripn) v(chp) v(chn) i(vmp) i(vmn) i(vsp) i(vsn)
tran 10n 11u 0 50n
set wr_singlescale
set wr_vecnames
wrdata @WORK@/charges.dat v(chp) v(chn) i(vmp) i(vmn) i(vsp) i(vsn) v(outp) v(outn) v(ripp) v(ripn)
.endc
.end
