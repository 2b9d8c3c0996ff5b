input-referred trim range and step, trim_dac driving the aux pair
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/transconductor.sp
.include ../../spice/trim_dac.sp
.param vsup=1.8
.temp 27
.option num_threads=1
.csparam vsup={vsup}

vdd vdda 0 {vsup}
ibias vdda ib 10u
ibias2 vdda ibd 10u
vchp chp 0 {vsup}
vchn chn 0 0
vinp inp 0 {vsup/2}
vinn inn 0 {vsup/2}
vripp ripp 0 {vsup/2}
vripn ripn 0 {vsup/2}
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0

vsensep vgp vcm 0
vsensen vgn vcm 0
xgm vdda 0 inp inn auxp auxn chp chn vgp vgn ib transconductor
xdac vdda 0 d0 d1 d2 d3 d4 d5 vdda ripp ripn auxp auxn ibd trim_dac

.control
let vnull = vector(64)
let step = vector(63)
let hold = vector(2)
let tailroom = vector(2)
let code = 0
let k = 0
let rest = 0
let bit = 0
let b = 0
let lvl = 0
let mid = $&vsup/2

* main gm at mid-scale code 31
let lo = $&vsup/2 - 0.0005
let hi = $&vsup/2 + 0.0005
alter vd0 dc = $&vsup
alter vd1 dc = $&vsup
alter vd2 dc = $&vsup
alter vd3 dc = $&vsup
alter vd4 dc = $&vsup
alter vinp dc = $&hi
alter vinn dc = $&lo
op
let hold[0] = i(vsensep) - i(vsensen)
alter vinp dc = $&lo
alter vinn dc = $&hi
op
let hold[1] = (hold[0] - (i(vsensep) - i(vsensen)))/2e-3
alter vinp dc = $&mid
alter vinn dc = $&mid

* null offset at every code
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
  let vnull[code] = -(i(vsensep) - i(vsensen))/hold[1]
  if code = 0
    let tailroom[0] = vsup - v(xgm.auxsb)
  end
  if code = 63
    let tailroom[1] = vsup - v(xgm.auxsa)
  end
  let code = code + 1
end
let k = 0
while k < 63
  let step[k] = vnull[k+1] - vnull[k]
  let k = k + 1
end
let main_gm_ms = hold[1]*1e3
let trim_span_mv = (vnull[63] - vnull[0])/2*1e3
let trim_lsb_uv = (vnull[63] - vnull[0])/63*1e6
let trim_min_step_uv = vecmin(step)*1e6
let trim_max_step_uv = vecmax(step)*1e6
let trim_code0_mv = vnull[0]*1e3
let trim_code31_mv = vnull[31]*1e3
let trim_code32_mv = vnull[32]*1e3
let trim_code63_mv = vnull[63]*1e3
echo main_gm_ms = $&main_gm_ms
echo trim_span_mv = $&trim_span_mv
echo trim_lsb_uv = $&trim_lsb_uv
echo trim_min_step_uv = $&trim_min_step_uv
echo trim_max_step_uv = $&trim_max_step_uv
echo trim_code0_mv = $&trim_code0_mv
echo trim_code31_mv = $&trim_code31_mv
echo trim_code32_mv = $&trim_code32_mv
echo trim_code63_mv = $&trim_code63_mv
let aux_tail_vsd_min_mv = vecmin(tailroom)*1e3
echo aux_tail_vsd_min_mv = $&aux_tail_vsd_min_mv
.endc
.end
