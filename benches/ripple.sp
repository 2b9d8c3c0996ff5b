* ripple: whole readout, 16 mV of filter offset, filter signal off, 80 drive periods
.param vos_mv=16 amp_uv=0 rrl_level=1 pol_level=0 refs_level=1 step_mv=0 step_at=1
.include readout_bench.inc
.options bypass=0 reltol=2e-3

.control
set num_threads=1
save v(xreadout.outp) v(xreadout.outn) v(xreadout.chp) v(trim_done)
tran 20n 2.71m 0 1u
set wr_singlescale
set wr_vecnames
wrdata ripple.dat v(xreadout.outp) v(xreadout.outn) v(xreadout.chp)
.endc
.end
