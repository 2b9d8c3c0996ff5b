* ripple_loop transient: chopped slope integrated in fast mode, slow mode, and with no slope
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/ripple_loop.sp
.param vdd=1.8
.temp 27
.option num_threads=1

vdd vdda 0 {vdd}
ib vdda ib 10u
xr vdda 0 outp outn chp chn fast fastb rst rstb ripp ripn ib ripple_loop

* clocks and controls from kit cells, 1 ns edges
vck ckin 0 pulse(0 {vdd} 0 1n 1n 16.666u 33.333u)
xbc ckin 0 0 vdda vdda chp sky130_fd_sc_hd__buf_2
xic chp 0 0 vdda vdda chn sky130_fd_sc_hd__inv_2
vfs fsin 0 pwl(0 {vdd} 210u {vdd} 210.001u 0)
xbf fsin 0 0 vdda vdda fast sky130_fd_sc_hd__buf_2
xif fast 0 0 vdda vdda fastb sky130_fd_sc_hd__inv_2
vrs rsin 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
xbr rsin 0 0 vdda vdda rst sky130_fd_sc_hd__buf_2
xir rst 0 0 vdda vdda rstb sky130_fd_sc_hd__inv_2

* Integrator outputs ramp up while chp is high and down while it is low, 0.4 V pp differential
* (about 0.5 mV of residual offset). The slope stops at 610 us to show the floor.
vtri tri 0 pwl(0 -0.1 16.6665u 0.1 33.333u -0.1) r=0
ven en 0 pwl(0 1 610u 1 610.001u 0)
bop outp 0 v={vdd/2}+v(tri)*v(en)
bon outn 0 v={vdd/2}-v(tri)*v(en)

.control
save v(ripp) v(ripn) v(outp) v(outn) v(chp) v(xr.sp) v(xr.sn) i(vdd)
tran 20n 1000u 0 50n
let vrd = v(ripp)-v(ripn)
let vrc = (v(ripp)+v(ripn))/2
let vsc = (v(xr.sp)+v(xr.sn))/2
meas tran f1 find vrd at=44.333u
meas tran f2 find vrd at=177.667u
meas tran s1 find vrd at=244.333u
meas tran s2 find vrd at=577.667u
meas tran z1 find vrd at=644.333u
meas tran z2 find vrd at=977.667u
let slope_fast = (f2-f1)/133.333u/1e3
let slope_slow = (s2-s1)/333.333u
let slope_zero = (z2-z1)/333.333u
let ideal_fast = 5.11p/70p*24
let ideal_slow = 10.04f/70p*24e3
let ratio_fast = slope_fast/ideal_fast
let ratio_slow = slope_slow/ideal_slow
echo "ripple_slope_fast_v_per_ms = $&slope_fast"
echo "ripple_slope_fast_ratio = $&ratio_fast"
echo "ripple_slope_slow_v_per_s = $&slope_slow"
echo "ripple_slope_slow_ratio = $&ratio_slow"
echo "ripple_slope_zero_v_per_s = $&slope_zero"
let offset_equiv_pa = slope_zero*70p*1e12
echo "ripple_floor_current_pa = $&offset_equiv_pa"
meas tran rc_avg avg vrc from=600u to=1000u
meas tran sc_avg avg vsc from=600u to=1000u
echo "ripple_out_cm_v = $&rc_avg"
echo "ripple_sum_cm_v = $&sc_avg"
meas tran iavg avg i(vdd) from=600u to=1000u
let supply_ua = -iavg*1e6-10
echo "ripple_supply_tran_ua = $&supply_ua"
.endc
.end
