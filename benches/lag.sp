* lag: phase of the integrator input current against the pin voltage at 30 kHz
.param vos_mv=16
.csparam vdd_level={vdd}
.include ac_fixture.inc
.include lag_run.inc
.end
