* lag from the pins to the integrator input current at 30 kHz, shared by the lag benches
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
