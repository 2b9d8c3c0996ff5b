* convert run, shared by both polarities: 137 drive periods, power over the 64 counted ones
* The count starts at period 72, eight periods after the ripple loop leaves fast mode,
* where the ripple bench measures its settled ripple.
.control
set num_threads=1
save v(bitstream) v(xreadout.outp) v(xreadout.outn) v(trim_done) v(vsup) v(vdda)
tran 20n 4.55m 0 1u
let t_drive = 1 / 30e3
let power_start = 10u + 72 * t_drive
let power_stop = 10u + 136 * t_drive
let ia = (v(vsup) - v(vdda)) / 0.5
meas tran ia_avg avg ia from=$&power_start to=$&power_stop
let power_mw = ia_avg * v(vsup)[0] * 1e3
print power_mw
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(bitstream) v(xreadout.outp) v(xreadout.outn) v(trim_done)
.endc
