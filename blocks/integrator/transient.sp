* integrator transient: current-driven ramps, reset pulses and output swing
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/integrator.sp
.include ../../spice/bias.sp
.include ../../spice/comparator.sp
.include ../../build/stability/open_loops.inc
.include ../../benches/integrator_load.inc
.param vdd=1.8
.temp 27
.option num_threads=1

vdd vdda 0 {vdd}
xi vdda 0 vgp vgn outp outn rst rstb ib integrator

* The bias and the readout's load, its ripple loop in fast mode, have a supply of their own,
* so that i(vdd) is the integrator's current.
vdd_rest vdd_rest 0 {vdd}
vlo lo 0 0
xbias vdd_rest 0 ib_gm ib ib_rip ib_dac bias
rgm ib_gm 0 50k
rdac ib_dac 0 50k
xload vdd_rest 0 outp outn vdd_rest lo ripp ripn ib_rip vdd_rest lo integrator_load

* transconductor output at the virtual grounds
rop vgp vcmi 5meg
ron vgn vcmi 5meg
cvp vgp 0 1p
cvn vgn 0 1p
vcmi vcmi 0 0.8

* reset from kit cells, 1 ns edges
vrs rsin 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 40u 0 40.001u {vdd} 42.08u {vdd} 42.081u 0 75u 0 75.001u {vdd} 77.08u {vdd} 77.081u 0)
xbr rsin 0 0 vdda vdda rst sky130_fd_sc_hd__buf_2
xir rst 0 0 vdda vdda rstb sky130_fd_sc_hd__inv_2

* Differential drive current: 0.5 uA for the slope, then 2 uA each way, from reset, to reach the swing limits.
iinp 0 vgp pwl(0 0 3u 0 3.001u 0.5u 40u 0.5u 40.001u 0 45u 0 45.001u 2u 75u 2u 75.001u 0 77.08u 0 77.081u -2u 110u -2u 110.001u 0)
iinn vgn 0 pwl(0 0 3u 0 3.001u 0.5u 40u 0.5u 40.001u 0 45u 0 45.001u 2u 75u 2u 75.001u 0 77.08u 0 77.081u -2u 110u -2u 110.001u 0)

.control
save v(outp) v(outn) v(vgp) v(vgn) v(rst) i(vdd)
tran 10n 120u 0 20n
let vod = v(outp)-v(outn)
let vgd = v(vgp)-v(vgn)
let vgc = (v(vgp)+v(vgn))/2
meas tran v1 find vod at=10u
meas tran v2 find vod at=30u
let slope = (v2-v1)/20u
let ideal = 2*0.5u/28p
let slope_err_pct = 100*(slope/ideal-1)
echo "integrator_slope_v_per_ms = $&slope"
echo "integrator_slope_error_pct = $&slope_err_pct"
meas tran vod_reset find vod at=42.0u
meas tran vgd_reset find vgd at=42.0u
echo "integrator_reset_residue_v = $&vod_reset"
echo "integrator_reset_vg_residue_v = $&vgd_reset"
meas tran vgc_max max vgc from=40u to=45u
meas tran vgc_min min vgc from=40u to=45u
let vg_excursion = vgc_max-vgc_min
echo "integrator_reset_vg_cm_excursion_v = $&vg_excursion"
* swing: output where the virtual-ground error reaches 5 mV
meas tran tpos when vgd=5m rise=1 from=45u
meas tran tneg when vgd=-5m fall=1 from=77.2u
meas tran vpos find vod at=tpos
meas tran vneg find vod at=tneg
meas tran outp_hi find v(outp) at=tpos
meas tran outp_lo find v(outp) at=tneg
let swing_side = (vpos-vneg)/4
echo "integrator_swing_diff_pos_v = $&vpos"
echo "integrator_swing_diff_neg_v = $&vneg"
echo "integrator_swing_per_side_v = $&swing_side"
echo "integrator_outp_range_v = $&outp_lo $&outp_hi"
meas tran iavg avg i(vdd) from=20u to=30u
let supply_ua = -iavg*1e6
echo "integrator_supply_tran_ua = $&supply_ua"
.endc
.end
