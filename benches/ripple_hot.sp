* ripple_hot: ripple loop alone in slow mode for 100 ms, integrator outputs held still
* Junction leakage at the summing nodes is what moves them here, so the figures are
* the summing-node levels over the run and the drift of the output.
Vdda vdda 0 {vdd}
Vhost vhost 0 {vdd}
Ibias vdda ib 10u

* integrator outputs, still, through their output resistance
Vout outsrc 0 {vdd / 2}
Rop outsrc outp 1k
Ron outsrc outn 1k

* CH3 clock at 30 kHz and static controls, through kit buffers
Vch ch_src 0 PULSE(0 {vdd} 10u 1n 1n {1 / 60e3 - 1n} {1 / 30e3})
Vlow lo_src 0 0
Vhigh hi_src 0 {vdd}
Xbch ch_src 0 0 vhost vhost chp sky130_fd_sc_hd__buf_4
Xbchn chp 0 0 vhost vhost chn sky130_fd_sc_hd__inv_4
Xbf lo_src 0 0 vhost vhost fast sky130_fd_sc_hd__buf_2
Xbfb hi_src 0 0 vhost vhost fastb sky130_fd_sc_hd__buf_2
Vrst rst_src 0 PWL(0 {vdd} 10u {vdd} 10.01u 0)
Xbr rst_src 0 0 vhost vhost rst sky130_fd_sc_hd__buf_2
Xbrb rst_src 0 0 vhost vhost rstb sky130_fd_sc_hd__inv_2

Xrip vdda 0 outp outn chp chn fast fastb rst rstb ripp ripn ib ripple_loop

* the trim DAC's 2.35 MOhm inputs
Rlp ripp dacp 2.35meg
Rln ripn dacn 2.35meg
Vdac dacp 0 0.4
Vdacn dacn 0 0.4

.control
set num_threads=1
save v(xrip.sp) v(xrip.sn) v(ripp) v(ripn)
tran 1u 100m 0 2u
let sum_cm = (v(xrip.sp) + v(xrip.sn)) / 2
let rip_diff = v(ripp) - v(ripn)
meas tran sum_cm_min min sum_cm from=1m to=100m
meas tran sum_cm_max max sum_cm from=1m to=100m
meas tran rip_diff_80ms find rip_diff at=80m
meas tran rip_diff_100ms find rip_diff at=100m
let drift_mv_per_s = (rip_diff_100ms - rip_diff_80ms) / 20m * 1e3
print drift_mv_per_s
.endc
.end
