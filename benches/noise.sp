* noise: input-referred noise of the readout at 30 kHz, at the filter EMF, without the 2 x 10 kOhm source
.param vos_mv=16
.csparam vdd_level={vdd}
.include ac_fixture.inc

* differential integrator input current as a voltage, for the noise output
Hout idiff 0 poly(2) vmp vmn 0 1 -1

.control
.include noise_run.inc
.endc
.end
