* Whole-readout testbench: supplies, clocks, controls, filter model and the readout
* Deck parameters: vos_mv, amp_uv, rrl_level, pol_level, refs_level, step_mv, step_at

.include ../spice/readout.sp
.include filter_model.inc
.include host_clock.inc
.param f_drive=30e3 t_drive={1 / f_drive} t_clk={t_drive / 16}
.param first_edge=10u reset_release=4u edge=1n

* Each deck that includes this bench sets its own solver options, which make solver-floor
* compares with tighter ones. Device bypass reuses a device's last evaluation while its
* terminals move less than the tolerances, which leaves an irregular error of several nA at
* the integrator's virtual ground, millivolts of false ripple on 28 pF, so it is off. With
* bypass off, reltol=2e-3 gives the half-period slopes of reltol=3e-4 within 0.02 nA. The
* trim deck runs at reltol=1e-3, because a long step across the SAR's reset flipped the
* comparator's latched decision in one trim of the mismatch run at 5e-3, and in another at 2e-3.

* supplies through their package resistance
Vsupply vsup 0 {vdd}
Rvdda vsup vdda 0.5
Rvddd vsup vddd 0.5
Cvdda vdda 0 100p
Cvddd vddd 0 100p

* clocks: drive and reference edges fall on falling clk edges
Xclock clk host_clock vdd={vdd} t_clk={t_clk} rise={first_edge - t_clk / 2}
Vdrive drive_src 0 PULSE(0 {vdd} {first_edge} {edge} {edge} {t_drive / 2 - edge} {t_drive})
Vref0 ref0_src 0 PULSE(0 {refs_level * vdd} {first_edge + 5 * t_clk} {edge} {edge} {t_drive / 2 - edge} {t_drive})
Vref1 ref1_src 0 PULSE(0 {refs_level * vdd} {first_edge + 7 * t_clk} {edge} {edge} {t_drive / 2 - edge} {t_drive})

* controls, static or switched once, straight from the host's levels
Vrst rst_n 0 PWL(0 0 {reset_release} 0 {reset_release + edge} {vdd})
Vpol pol 0 {pol_level * vdd}
Vrrl rrl_en 0 {rrl_level * vdd}

* host-side drivers of the periodic inputs, whose edges the chopper timing rests on
Xbdrive drive_src 0 0 vddd vddd drive_in sky130_fd_sc_hd__buf_4
Xbref0 ref0_src 0 0 vddd vddd ref0 sky130_fd_sc_hd__buf_4
Xbref1 ref1_src 0 0 vddd vddd ref1 sky130_fd_sc_hd__buf_4

* filter, with a calibration step for the trim bench
Vstep vstep 0 PWL(0 0 {step_at} 0 {step_at + 10n} {step_mv * 1m})
Xfilter drive_out vstep inp inn filter_model vdd={vdd} vos_mv={vos_mv} amp_uv={amp_uv}

* readout and its loads
Xreadout vdda 0 vddd 0 inp inn clk drive_in ref0 ref1 pol rst_n rrl_en
+ drive_out bitstream trim_done code0 code1 code2 code3 code4 code5 trim_limit readout
Cdrive drive_out 0 50f
Cbit bitstream 0 20f
Cdone trim_done 0 20f
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Ccode3 code3 0 10f
Ccode4 code4 0 10f
Ccode5 code5 0 10f
Climit trim_limit 0 10f
