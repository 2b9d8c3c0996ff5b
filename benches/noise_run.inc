* input-referred noise at 30 kHz without the filter's own 2 x 10 kOhm, for the noise benches
set num_threads=1
.include ac_trim.inc

* input at sp alone, so the noise is referred to the differential EMF
alter vinp acmag = 1
alter vinn acmag = 0
noise v(idiff) vinp lin 1 30k 30k 1
setplot noise1

* The source resistors are the filter's own, so their noise is taken out.
let gain = onoise_spectrum / inoise_spectrum
let total = onoise_spectrum^2
let source = onoise_rsp^2 + onoise_rsn^2
let own = total - source
let density = sqrt(own) / gain
let noise_nv_rthz = density * 1e9
echo "noise_nv_rthz = $&noise_nv_rthz"
