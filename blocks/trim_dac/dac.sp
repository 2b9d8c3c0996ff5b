trim_dac levels, step, monotonicity and current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/trim_dac.sp
.param vsup=1.8
.temp 27
.option num_threads=1
.csparam vsup={vsup}

vdd vdda 0 {vsup}
ibias vdda ib 10u
vripp ripp 0 {vsup/2}
vripn ripn 0 {vsup/2}
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0

xdut vdda 0 d0 d1 d2 d3 d4 d5 vdda ripp ripn auxp auxn ib trim_dac

.control
let diff = vector(64)
let cm = vector(64)
let supply = vector(2)
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let b = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let lvl = b*vsup
    alter vd{$&bit} dc = $&lvl
    let bit = bit + 1
  end
  op
  let diff[code] = v(auxp) - v(auxn)
  let cm[code] = (v(auxp) + v(auxn))/2
  if code = 0
    let supply[0] = (-i(vdd) - 10e-6)*1e6
  end
  let code = code + 1
end
let step = vector(63)
let k = 0
while k < 63
  let step[k] = diff[k+1] - diff[k]
  let k = k + 1
end
let trim_dac_supply_ua = supply[0]
let trim_dac_lsb_mv = (diff[63] - diff[0])/63*1e3
let trim_dac_min_step_mv = vecmin(step)*1e3
let trim_dac_max_step_mv = vecmax(step)*1e3
let trim_dac_code0_mv = diff[0]*1e3
let trim_dac_code31_mv = diff[31]*1e3
let trim_dac_code32_mv = diff[32]*1e3
let trim_dac_code63_mv = diff[63]*1e3
let trim_dac_cm_mv = cm[31]*1e3
echo trim_dac_supply_ua = $&trim_dac_supply_ua
echo trim_dac_lsb_mv = $&trim_dac_lsb_mv
echo trim_dac_min_step_mv = $&trim_dac_min_step_mv
echo trim_dac_max_step_mv = $&trim_dac_max_step_mv
echo trim_dac_code0_mv = $&trim_dac_code0_mv
echo trim_dac_code31_mv = $&trim_dac_code31_mv
echo trim_dac_code32_mv = $&trim_dac_code32_mv
echo trim_dac_code63_mv = $&trim_dac_code63_mv
echo trim_dac_cm_mv = $&trim_dac_cm_mv

* ripple path gain at mid-scale
alter vripp dc = $&vsup/2 + 0.25
alter vripn dc = $&vsup/2 - 0.25
op
let trim_dac_ripple_gain = (v(auxp) - v(auxn) - diff[63])/0.5
let trim_dac_ripple_gain_inv = 1/trim_dac_ripple_gain
echo trim_dac_ripple_gain_inv = $&trim_dac_ripple_gain_inv
.endc
.end
