* convert_toggle: whole readout converting at 16 mV, pol toggled by the host after 160 drive periods
.param vos_mv=16 amp_uv=500 rrl_level=1 pol_level=0 refs_level=1 step_mv=0 step_at=1
.include readout_bench.inc
.options bypass=0 reltol=2e-3

* The host toggles pol 0.3 of a period after the drive edge of period 160, away from the
* rising edge of drive_in where the readout registers it. It counts periods 96 to 159 with
* pol low and 193 to 256 with pol high, and drops the 32 periods after the toggle. The edge
* takes 100 ns, since the vector's times are written with six digits.
.control
set num_threads=1
let t_drive = 1 / 30e3
let toggle_at = 10u + 160.3 * t_drive
let toggle_done = toggle_at + 100n
let pol_high = @vsupply[dc]
alter @vpol[pwl] = [ 0 0 $&toggle_at 0 $&toggle_done $&pol_high ]
save v(bitstream) v(xreadout.outp) v(xreadout.outn) v(trim_done) v(pol)
tran 20n 8.58m 0 1u
set wr_singlescale
set wr_vecnames
wrdata convert_toggle.dat v(bitstream) v(xreadout.outp) v(xreadout.outn) v(trim_done) v(pol)
.endc
.end
