* lag: phase of the integrator input current against the pin voltage at 30 kHz
.param vos_mv=16
.csparam vdd_level={vdd}
.include ac_fixture.inc

.control
set num_threads=1
.include ac_trim.inc
ac dec 20 1k 1meg
let gm_path = (i(vmp) - i(vmn)) / 2 / (v(inp) - v(inn))
let lag_path = -180 / pi * cph(gm_path)
meas ac lag_deg find lag_path at=30k
let gm_mag = mag(gm_path) * 1e3
meas ac gm_ms find gm_mag at=30k
.endc
.end
