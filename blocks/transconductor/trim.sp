input-referred trim range, step and drift over temperature, on the real bias
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/bias.sp
.include ../../spice/transconductor_core.sp
.include ../../spice/transconductor_bias.sp
.include ../../spice/transconductor.sp
.include ../../spice/trim_dac.sp
.param vsup=1.8
.temp 27
.option num_threads=1
.csparam vsup={vsup}

vdd vdda 0 {vsup}
xbias vdda 0 ib_gm ib_int ib_rip ib_dac bias
xlint ib_int ib_int 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xlrip ib_rip ib_rip 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 mult=4 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58

vchp chp 0 {vsup}
vchn chn 0 0
vinp inp 0 {vsup/8}
vinn inn 0 {vsup/8}
vripp ripp 0 {vsup/2}
vripn ripn 0 {vsup/2}
ed0 d0 0 vdda 0 0
ed1 d1 0 vdda 0 0
ed2 d2 0 vdda 0 0
ed3 d3 0 vdda 0 0
ed4 d4 0 vdda 0 0
ed5 d5 0 vdda 0 0

* vgp and vgn meet at a floating node, so the CMFB sets it and the ammeters read the differential current
vsensep vgp vcm 0
vsensen vgn vcm 0
xgm vdda 0 inp inn auxp auxn chp chn vgp vgn ib_gm transconductor
xdac vdda 0 d0 d1 d2 d3 d4 d5 vdda ripp ripn auxp auxn ib_dac trim_dac

.control
let temps = vector(3)
let temps[0] = -40
let temps[1] = 27
let temps[2] = 125
let vnull = vector(192)
let gm = vector(3)
let lsb = vector(3)
let span = vector(3)
let minstep = vector(3)
let maxstep = vector(3)
let range = vector(3)
let plus = 0
let base = 0
let mid = $&vsup/8
let lo = $&vsup/8 - 0.0005
let hi = $&vsup/8 + 0.0005
let ripmid = $&vsup/2
let riphi = $&vsup/2 + 0.5
let riplo = $&vsup/2 - 0.5
let t = 0
while t < 3
  let temp_now = temps[t]
  option temp = $&temp_now

  * main gm at code 31
  let code = 31
  let rest = code
  let bit = 0
  while bit < 6
    let b = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alter ed{$&bit} gain = $&b
    let bit = bit + 1
  end
  alter vinp dc = $&hi
  alter vinn dc = $&lo
  op
  let plus = i(vsensep) - i(vsensen)
  alter vinp dc = $&lo
  alter vinn dc = $&hi
  op
  let gm[t] = (plus - (i(vsensep) - i(vsensen)))/2e-3
  alter vinp dc = $&mid
  alter vinn dc = $&mid

  * ripple-loop range, 1 V differential at ripp - ripn
  op
  let base = -(i(vsensep) - i(vsensen))/gm[t]
  alter vripp dc = $&riphi
  alter vripn dc = $&riplo
  op
  let range[t] = abs(-(i(vsensep) - i(vsensen))/gm[t] - base)
  alter vripp dc = $&ripmid
  alter vripn dc = $&ripmid

  * null offset at every code
  let code = 0
  while code < 64
    let rest = code
    let bit = 0
    while bit < 6
      let b = rest - 2*floor(rest/2)
      let rest = floor(rest/2)
      alter ed{$&bit} gain = $&b
      let bit = bit + 1
    end
    op
    let vnull[64*t + code] = -(i(vsensep) - i(vsensen))/gm[t]
    let code = code + 1
  end
  let first = 64*t
  let final = 64*t + 63
  let span[t] = (vnull[final] - vnull[first])/2
  let lsb[t] = (vnull[final] - vnull[first])/63
  let minstep[t] = 1
  let maxstep[t] = -1
  let k = first
  while k < final
    let minstep[t] = min(minstep[t], vnull[k+1] - vnull[k])
    let maxstep[t] = max(maxstep[t], vnull[k+1] - vnull[k])
    let k = k + 1
  end
  let t = t + 1
end

* the code nearest +16 mV at each end, carried to the other
let cold = 0
let hot = 0
let code = 1
while code < 64
  if abs(vnull[code] - 0.016) < abs(vnull[cold] - 0.016)
    let cold = code
  end
  if abs(vnull[128 + code] - 0.016) < abs(vnull[128 + hot] - 0.016)
    let hot = code
  end
  let code = code + 1
end
let cold_code_at_cold_mv = (vnull[cold] - 0.016)*1e3
let cold_code_at_27_mv = (vnull[64 + cold] - 0.016)*1e3
let cold_code_at_hot_mv = (vnull[128 + cold] - 0.016)*1e3
let hot_code_at_hot_mv = (vnull[128 + hot] - 0.016)*1e3
let hot_code_at_cold_mv = (vnull[hot] - 0.016)*1e3
let cold_code_drift_uv_per_k = (vnull[128 + cold] - vnull[cold])/165*1e6
let trim_gain_spread_pct = (vecmax(lsb) - vecmin(lsb))/lsb[1]*100

let k = 0
while k < 3
  let tk = temps[k]
  let g = gm[k]*1e3
  let s = span[k]*1e3
  let l = lsb[k]*1e6
  let smin = minstep[k]*1e6
  let smax = maxstep[k]*1e6
  let r = range[k]*1e3
  echo main_gm_ms_at_{$&tk} = $&g
  echo trim_span_mv_at_{$&tk} = $&s
  echo trim_lsb_uv_at_{$&tk} = $&l
  echo trim_min_step_uv_at_{$&tk} = $&smin
  echo trim_max_step_uv_at_{$&tk} = $&smax
  echo loop_range_mv_at_{$&tk} = $&r
  let k = k + 1
end
echo trim_gain_spread_pct = $&trim_gain_spread_pct
echo cold_code = $&cold
echo hot_code = $&hot
echo cold_code_at_cold_mv = $&cold_code_at_cold_mv
echo cold_code_at_27_mv = $&cold_code_at_27_mv
echo cold_code_at_hot_mv = $&cold_code_at_hot_mv
echo cold_code_drift_uv_per_k = $&cold_code_drift_uv_per_k
echo hot_code_at_hot_mv = $&hot_code_at_hot_mv
echo hot_code_at_cold_mv = $&hot_code_at_cold_mv
.endc
.end
