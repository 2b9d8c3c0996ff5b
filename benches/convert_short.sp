* convert_short: whole readout from reset, 16 mV of filter offset, filter signal on, 24 drive periods
* The first look of make sim: reset, trim, fast-mode settling and the bitstream.
.param vos_mv=16 amp_uv=500 rrl_level=1 pol_level=0 refs_level=1 step_mv=0 step_at=1
.include readout_bench.inc
.options bypass=0 reltol=2e-3

.control
set num_threads=1
save v(bitstream) v(xreadout.outp) v(xreadout.outn) v(trim_done)
tran 20n 810u 0 1u
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(bitstream) v(xreadout.outp) v(xreadout.outn) v(trim_done)
.endc
.end
