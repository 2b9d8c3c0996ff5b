* ripple_carried: ripple with a trim code carried from another temperature
* The SAR runs with vos_trim_mv at the input, chosen so that it lands on the code found
* at the other temperature, and the input returns to 16 mV half a period after trim_done.
.param vos_trim_mv=16
.csparam vdd_level={vdd}
.param vos_mv={vos_trim_mv} amp_uv=0 rrl_level=1 pol_level=0 refs_level=1
.param step_mv={16 - vos_trim_mv} step_at={10u + 3.5 / 30e3}
.include readout_bench.inc
.options bypass=0 reltol=2e-3

.control
set num_threads=1
save v(xreadout.outp) v(xreadout.outn) v(xreadout.chp) v(trim_done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 20n 2.71m 0 1u
meas tran code0 find v(code0) at=2.7m
meas tran code1 find v(code1) at=2.7m
meas tran code2 find v(code2) at=2.7m
meas tran code3 find v(code3) at=2.7m
meas tran code4 find v(code4) at=2.7m
meas tran code5 find v(code5) at=2.7m
let trim_code = (code0 + 2 * code1 + 4 * code2 + 8 * code3 + 16 * code4 + 32 * code5) / vdd_level
print trim_code
set wr_singlescale
set wr_vecnames
wrdata ripple.dat v(xreadout.outp) v(xreadout.outn) v(xreadout.chp)
.endc
.end
