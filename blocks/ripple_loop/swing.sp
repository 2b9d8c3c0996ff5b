* ripple_loop output swing: large chopped slope in fast mode drives ripp-ripn to both limits
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/ripple_loop.sp
.param vdd=1.8
.temp 27
.option num_threads=1

vdd vdda 0 {vdd}
ib vdda ib 10u
xr vdda 0 outp outn chp chn fast fastb rst rstb ripp ripn ib ripple_loop

vck ckin 0 pulse(0 {vdd} 0 1n 1n 16.666u 33.333u)
xbc ckin 0 0 vdda vdda chp sky130_fd_sc_hd__buf_2
xic chp 0 0 vdda vdda chn sky130_fd_sc_hd__inv_2
vfs fsin 0 {vdd}
xbf fsin 0 0 vdda vdda fast sky130_fd_sc_hd__buf_2
xif fast 0 0 vdda vdda fastb sky130_fd_sc_hd__inv_2
vrs rsin 0 pwl(0 {vdd} 10u {vdd} 10.001u 0)
xbr rsin 0 0 vdda vdda rst sky130_fd_sc_hd__buf_2
xir rst 0 0 vdda vdda rstb sky130_fd_sc_hd__inv_2

* 1.2 V pp differential triangle in step with chp, its sign reversed at 443 us
vtri tri 0 pwl(0 -0.3 16.6665u 0.3 33.333u -0.3) r=0
vsg sg 0 pwl(0 1 443.33u 1 443.331u -1)
bop outp 0 v={vdd/2}+v(tri)*v(sg)
bon outn 0 v={vdd/2}-v(tri)*v(sg)

.control
save v(ripp) v(ripn) v(xr.sp) v(xr.sn)
tran 50n 1410u 0 100n
let vrd = v(ripp)-v(ripn)
* ripp-ripn once a chop period, and the first period whose step has fallen to half
let k = 0
let first = 0
let lim_pos = 0
let lim_neg = 0
let prev = 0
while k < 13
  let tk = 10.5u + k*33.333u
  meas tran vk find vrd at=$&tk
  let step = vk - prev
  if k eq 1
    let first = step
  end
  if k > 1
    if abs(step) < abs(first)/2
      if lim_pos eq 0
        let lim_pos = prev
      end
    end
  end
  let prev = vk
  let k = k + 1
end
let k = 0
let prev = 0
while k < 29
  let tk = 443.83u + k*33.333u
  meas tran vk find vrd at=$&tk
  if k > 1
    let step = vk - prev
    if abs(step) < abs(first)/2
      if lim_neg eq 0
        let lim_neg = prev
      end
    end
  end
  let prev = vk
  let k = k + 1
end
meas tran vmax max vrd from=10u to=443u
meas tran vmin min vrd from=443u to=1410u
echo "ripple_swing_pos_v = $&lim_pos"
echo "ripple_swing_neg_v = $&lim_neg"
echo "ripple_out_max_v = $&vmax"
echo "ripple_out_min_v = $&vmin"
echo "ripple_step_per_period_v = $&first"
.endc
.end
