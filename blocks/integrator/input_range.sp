* integrator input common-mode range: virtual-ground levels where the tail keeps 75 % of its current and the pair 50 mV of saturation margin
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../spice/integrator.sp
.param vdd=1.8
.csparam vdd_level={vdd}
.temp 27
.option num_threads=1

vdd vdda 0 {vdd}
ib vdda ib 10u
xi vdda 0 vgp vgn outp outn 0 vdda ib integrator

* Both virtual grounds at one swept level, with a differential DC path from the outputs
* that closes the integrator loop the way the modulator does, so the OTA finds its own
* operating point and the output common mode stays with the CMFB. The readout loads the
* outputs with capacitors and gates only, which a DC sweep does not see.
vcm vcm 0 0.8
bfp sfp 0 v = v(vcm) - 0.5 * (v(outp) - v(outn))
bfn sfn 0 v = v(vcm) + 0.5 * (v(outp) - v(outn))
rfp sfp vgp 1k
rfn sfn vgn 1k

.control
save v(outp) v(outn) @m.xi.xnt.msky130_fd_pr__nfet_01v8[id] @m.xi.xn1.msky130_fd_pr__nfet_01v8[vds] @m.xi.xn1.msky130_fd_pr__nfet_01v8[vdsat]
dc vcm 0.2 $&vdd_level 0.005
let tail = @m.xi.xnt.msky130_fd_pr__nfet_01v8[id]
let nominal = maximum(tail)
let headroom = @m.xi.xn1.msky130_fd_pr__nfet_01v8[vds] - @m.xi.xn1.msky130_fd_pr__nfet_01v8[vdsat]
let share = tail / nominal
meas dc vg_cm_low_v when share=0.75 rise=1
meas dc vg_cm_high_v when headroom=0.05 fall=1
let out_cm = (v(outp) + v(outn)) / 2
meas dc out_cm_at_low find out_cm when share=0.9 rise=1
.endc
.end
