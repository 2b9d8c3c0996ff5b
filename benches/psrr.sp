* psrr: input-referred rejection of the shared supply, at the code that cancels +16 mV
.param vos_mv=16
.csparam vdd_level={vdd}
.include ac_fixture.inc

.control
set num_threads=1
.include ac_trim.inc

* input path
* The sweep starts at 0.5 Hz so that 500 kHz falls on the grid of 20 points a decade.
ac dec 20 0.5 500k
let input_gain = mag((i(vmp) - i(vmn)) / (v(sp) - v(sn)))
set input_plot = $curplot

* supply path
alter vinp acmag = 0
alter vinn acmag = 0
alter vsupply acmag = 1
ac dec 20 0.5 500k
let supply_gain = mag(i(vmp) - i(vmn))
let rejection = db({$input_plot}.input_gain / supply_gain)
meas ac psrr_db min rejection from=0.5 to=500k
.endc
.end
