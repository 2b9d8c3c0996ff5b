* startup: bias from a 10 us supply ramp, each output into its consumer's input
Vdda vdda 0 PWL(0 0 10u {vdd})
Xdut vdda 0 ib_gm ib_int ib_rip ib_dac bias

* consumer inputs
Vgm ib_gm gm_load 0
Xlgm gm_load gm_load 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 m=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xlint ib_int ib_int 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
Xlrip ib_rip ib_rip 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 m=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
Xrdac ib_dac dac_gate 0 sky130_fd_pr__res_high_po w=0.35 l=9.6
Xldac dac_mid dac_gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=8 m=2 mult=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
Xldacc dac_gate ib_dac dac_mid 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 mult=4 as=2.9 ad=2.9 ps=20.58 pd=20.58

.control
set num_threads=1
save i(vgm) i(vdda)
tran 10n 60u uic
let igm = i(vgm)
let ifinal = igm[length(igm) - 1]
let band = abs(igm - ifinal) - 0.1 * abs(ifinal)
meas tran tsettle when band=0 cross=last
let i_gm_ua = ifinal * 1e6
* A core that never starts leaves almost no current, where the band means nothing,
* so the figure is set to the end of the run.
if ifinal < 5e-6
  let start_us = 60
  echo "bias did not start"
else
  let start_us = tsettle * 1e6
end
print i_gm_ua start_us
.endc
.end
