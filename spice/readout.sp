* readout: top level of rosephase-readout, leaves and estimated wire loads only

.include trim_sequencer_cosim.inc
.include transconductor.sp

.subckt readout vdda vssa vddd vssd inp inn clk drive_in ref0 ref1 pol rst_n rrl_en
+ drive_out bitstream trim_done code0 code1 code2 code3 code4 code5 trim_limit

* bias
xbias vdda vssa ib_gm ib_int ib_rip ib_dac bias

* signal path
xgm vdda vssa inp inn auxp auxn chp chn vgp vgn ib_gm transconductor
xdac vdda vssa code0 code1 code2 code3 code4 code5 trim_done ripp ripn auxp auxn ib_dac trim_dac
xint vdda vssa vgp vgn outp outn int_rst int_rstb ib_int integrator
xrip vdda vssa outp outn chp chn fast fastb rip_rst rip_rstb ripp ripn ib_rip ripple_loop
xcmp vdda vssa outp outn cmp_clk comp compb comparator

* logic
xseq clk rst_n comp drive_in rrl_en seq_trim_done seq_int_rst seq_rip_rst seq_fast seq_strobe
+ seq_code0 seq_code1 seq_code2 seq_code3 seq_code4 seq_code5 seq_trim_limit trim_sequencer_cosim
xlogic vddd vssd rst_n drive_in pol ref0 ref1 comp
+ seq_trim_done seq_int_rst seq_rip_rst seq_fast seq_strobe
+ seq_code0 seq_code1 seq_code2 seq_code3 seq_code4 seq_code5 seq_trim_limit
+ drive_out chp chn bitstream trim_done int_rst int_rstb rip_rst rip_rstb fast fastb cmp_clk
+ code0 code1 code2 code3 code4 code5 trim_limit phase_logic

* estimated wire loads between the blocks
* The input pins end in the drawn transconductor core, whose extraction carries their wiring.
cw_vgp vgp vssa 30f
cw_vgn vgn vssa 30f
cw_outp outp vssa 40f
cw_outn outn vssa 40f
cw_auxp auxp vssa 20f
cw_auxn auxn vssa 20f
cw_ripp ripp vssa 20f
cw_ripn ripn vssa 20f
* The chopper nets run from phase_logic to CH1 and to CH3. drive_out carries a matching
* load inside phase_logic, so these two estimates set the drive-to-chopper skew.
cw_chp chp vssa 150f
cw_chn chn vssa 150f
cw_cmp comp vssa 10f
.ends readout
