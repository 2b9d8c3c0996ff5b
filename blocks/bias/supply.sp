bias and trim_dac supply sensitivity, every output into its receiver
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/bias.sp
.include ../../spice/trim_dac.sp
.include ../../spice/transconductor_core.sp
.include ../../spice/transconductor_bias.sp
.include ../../spice/transconductor.sp
.param vsup=1.8
.temp 27
.option num_threads=1
.csparam vsup={vsup}

vdd vdda 0 {vsup}
xbias vdda 0 ib_gm ib_int ib_rip ib_dac bias

* receivers
vgm ib_gm gm_in 0
vint ib_int int_in 0
vrip ib_rip rip_in 0
vdac ib_dac dac_in 0
xlint int_in int_in 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
xlrip rip_in rip_in 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 mult=4 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58

* transconductor on ib_gm, inputs 16 mV apart, CH1 straight
vchp chp 0 {vsup}
vchn chn 0 0
vinp inp 0 {vsup/8 + 8m}
vinn inn 0 {vsup/8 - 8m}
vsensep vgp vcm 0
vsensen vgn vcm 0
xgm vdda 0 inp inn auxp auxn chp chn vgp vgn gm_in transconductor

* trim DAC on ib_dac, code bits follow vdda
vripp ripp 0 {vsup/2}
vripn ripn 0 {vsup/2}
ed0 d0 0 vdda 0 0
ed1 d1 0 vdda 0 0
ed2 d2 0 vdda 0 0
ed3 d3 0 vdda 0 0
ed4 d4 0 vdda 0 0
ed5 d5 0 vdda 0 0
xdac vdda 0 d0 d1 d2 d3 d4 d5 vdda ripp ripn auxp auxn dac_in trim_dac

.control
let idiff = vector(64)
let code = 0
let rest = 0
let bit = 0
let b = 0

* code that cancels +16 mV at the corner supply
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
  let idiff[code] = i(vsensep) - i(vsensen)
  let code = code + 1
end
let best = 0
let code = 1
while code < 64
  if abs(idiff[code]) < abs(idiff[best])
    let best = code
  end
  let code = code + 1
end
let rest = best
let bit = 0
while bit < 6
  let b = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  alter ed{$&bit} gain = $&b
  let bit = bit + 1
end
echo code_16mv = $&best

* supply sweep at that code
dc vdd 1.62 1.98 0.01
let span = 0.36
let mid = 18
let last = 36
let igm = i(vgm)
let iint = i(vint)
let irip = i(vrip)
let idac = i(vdac)
let dacref = v(xdac.cm)
let auxdiff = v(auxp) - v(auxn)
let ib_gm_ua = igm[mid]*1e6
let ib_int_ua = iint[mid]*1e6
let ib_rip_ua = irip[mid]*1e6
let ib_dac_ua = idac[mid]*1e6
let ib_gm_pct_per_v = (igm[last] - igm[0])/igm[mid]/span*100
let ib_int_pct_per_v = (iint[last] - iint[0])/iint[mid]/span*100
let ib_rip_pct_per_v = (irip[last] - irip[0])/irip[mid]/span*100
let ib_dac_pct_per_v = (idac[last] - idac[0])/idac[mid]/span*100
let dac_ref_pct_per_v = (dacref[last] - dacref[0])/dacref[mid]/span*100
let aux_diff_mv = auxdiff[mid]*1e3
let aux_diff_mv_per_v = (auxdiff[last] - auxdiff[0])/span*1e3
let aux_diff_pct_per_v = (auxdiff[last] - auxdiff[0])/auxdiff[mid]/span*100

* worst local slope over any 60 mV of the range
let slope_gm = vecmax(abs(igm[6,36] - igm[0,30]))/igm[mid]/0.06*100
let slope_int = vecmax(abs(iint[6,36] - iint[0,30]))/iint[mid]/0.06*100
let slope_rip = vecmax(abs(irip[6,36] - irip[0,30]))/irip[mid]/0.06*100
let slope_dac = vecmax(abs(idac[6,36] - idac[0,30]))/idac[mid]/0.06*100
let slope_ref = vecmax(abs(dacref[6,36] - dacref[0,30]))/dacref[mid]/0.06*100
let local_worst_pct_per_v = vecmax(vector(0) + slope_gm)
if slope_int > local_worst_pct_per_v
  let local_worst_pct_per_v = slope_int
end
if slope_rip > local_worst_pct_per_v
  let local_worst_pct_per_v = slope_rip
end
if slope_dac > local_worst_pct_per_v
  let local_worst_pct_per_v = slope_dac
end
if slope_ref > local_worst_pct_per_v
  let local_worst_pct_per_v = slope_ref
end
let aux_diff_local_mv_per_v = vecmax(abs(auxdiff[6,36] - auxdiff[0,30]))/0.06*1e3

echo ib_gm_ua = $&ib_gm_ua
echo ib_int_ua = $&ib_int_ua
echo ib_rip_ua = $&ib_rip_ua
echo ib_dac_ua = $&ib_dac_ua
echo ib_gm_pct_per_v = $&ib_gm_pct_per_v
echo ib_int_pct_per_v = $&ib_int_pct_per_v
echo ib_rip_pct_per_v = $&ib_rip_pct_per_v
echo ib_dac_pct_per_v = $&ib_dac_pct_per_v
echo dac_ref_pct_per_v = $&dac_ref_pct_per_v
echo local_worst_pct_per_v = $&local_worst_pct_per_v
echo aux_diff_mv = $&aux_diff_mv
echo aux_diff_mv_per_v = $&aux_diff_mv_per_v
echo aux_diff_pct_per_v = $&aux_diff_pct_per_v
echo aux_diff_local_mv_per_v = $&aux_diff_local_mv_per_v
.endc
.end
