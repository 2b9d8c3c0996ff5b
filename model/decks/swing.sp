* model parameters: integrator and ripple OTA output swing, from slow ramps across their range
.include "@HEADER@"
.include "@NETLIST@"
.include "@PROBES@"
.include "@ROOT@/benches/integrator_load.inc"

* The input voltages read here fall to a few microvolts in the linear range.
.option reltol=1e-5 vntol=1e-9

* supply, bias and static controls
vdd vdda 0 {vdd}
vhigh hi 0 {vdd}
vlow lo 0 0
xbias vdda 0 gm_ib int_ib rip_ib dac_ib bias
rgm gm_ib 0 50k

* resets released at 1 us
vrst rst_src 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
xbrst rst_src 0 0 vdda vdda rst sky130_fd_sc_hd__buf_2
xbrstb rst_src 0 0 vdda vdda rstb sky130_fd_sc_hd__inv_2

* Integrator with the transconductor's output resistance and CMFB level at its virtual
* grounds, and at its outputs the readout's ripple loop in fast mode and its comparator,
* on a bias of their own. 0.25 uA a side through 4 MOhm drives the output a little below zero, then up through zero to its limit and, from 150 us, down
* through zero to the other. A faster ramp loses gain to the OTA's own bandwidth.
vint_vcm int_vcm 0 {4 * vdd / 9}
vint_drive int_drive 0 PWL(0 0 1u 0 1.001u -1 15u -1 15.001u 1 150u 1 150.001u -1)
eint_p int_hi int_vcm int_drive 0 1
eint_n int_lo int_vcm int_drive 0 -1
rint_p int_hi int_vgp 4meg
rint_n int_lo int_vgn 4meg
rint_cp int_vgp int_vcm 5meg
rint_cn int_vgn int_vcm 5meg
cint_vgp int_vgp 0 1p
cint_vgn int_vgn 0 1p
xint vdda 0 int_vgp int_vgn int_outp int_outn rst rstb int_ib integrator
xbias_load vdda 0 load_gm_ib load_int_ib load_ib load_dac_ib bias
rload_gm load_gm_ib 0 50k
rload_int load_int_ib 0 50k
rload_dac load_dac_ib 0 50k
xload vdda 0 int_outp int_outn hi lo load_ripp load_ripn load_ib hi lo integrator_load

* Ripple loop in slow mode with CH3 straight and the trim DAC at the code that cancels
* +16 mV on its outputs. 0.25 uA a side into its summing nodes ramps it the same way,
* turned at 36 us and 400 us. A faster ramp would need tens of millivolts at the OTA's input.
vrip_outp rip_outp 0 {vdd / 2}
vrip_outn rip_outn 0 {vdd / 2}
xrip vdda 0 rip_outp rip_outn hi lo lo hi rst rstb rip_ripp rip_ripn rip_ib sum_pc sum_nc sum_p sum_n ripple_loop_probe
vsum_p sum_pc sum_p 0
vsum_n sum_nc sum_n 0
xdac vdda 0 @CODE_BITS@ hi rip_ripp rip_ripn auxp auxn dac_ib trim_dac
vrip_drive rip_drive 0 PWL(0 0 1u 0 1.001u -1 36u -1 36.001u 1 400u 1 400.001u -1)
grip_p 0 sum_p rip_drive 0 0.25u
grip_n sum_n 0 rip_drive 0 0.25u

.control
set num_threads=1
save v(int_vgp) v(int_vgn) v(int_outp) v(int_outn) v(sum_p) v(sum_n) v(rip_ripp) v(rip_ripn)
tran 0.25u 900u 0 0.25u
set wr_singlescale
set wr_vecnames
let int_in = v(int_vgp) - v(int_vgn)
let int_out = v(int_outp) - v(int_outn)
let rip_in = v(sum_p) - v(sum_n)
let rip_out = v(rip_ripp) - v(rip_ripn)
wrdata @WORK@/swing.dat int_in int_out rip_in rip_out
.endc
.end
