* trim: whole readout from reset, ripple loop off, references held so CH1 stays static
* The residual offset comes from the integrator slope before and after a 1 mV step
* at the input, 3 us after trim_done (period 3 starts at 10 us + 3 drive periods).
.param amp_uv=0 rrl_level=0 pol_level=0 refs_level=0 step_mv=1
.param step_at={10u + 3 / 30e3 + 3u}
.csparam vdd_level={vdd}
.include readout_bench.inc
.options bypass=0 reltol=1e-3

.control
set num_threads=1
save v(xreadout.outp) v(xreadout.outn) v(xreadout.vgp) v(xreadout.vgn) v(xreadout.int_rst) v(trim_done) v(vstep) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 10n 116u 0 250n
set wr_singlescale
set wr_vecnames
wrdata trim.dat v(xreadout.outp) v(xreadout.outn) v(trim_done) v(vstep) v(xreadout.vgp) v(xreadout.vgn) v(xreadout.int_rst)
meas tran code0 find v(code0) at=115u
meas tran code1 find v(code1) at=115u
meas tran code2 find v(code2) at=115u
meas tran code3 find v(code3) at=115u
meas tran code4 find v(code4) at=115u
meas tran code5 find v(code5) at=115u
let trim_code = (code0 + 2 * code1 + 4 * code2 + 8 * code3 + 16 * code4 + 32 * code5) / vdd_level
print trim_code

* virtual-ground common mode through the SAR, periods 1 and 2, rails included
let vg_cm = (v(xreadout.vgp) + v(xreadout.vgn)) / 2
meas tran vg_cm_max max vg_cm from=44u to=109u
meas tran vg_cm_min min vg_cm from=44u to=109u
.endc
.end
