* lag_core: the lag bench on the drawn transconductor core alone, every other block from its schematic
.param vos_mv=16
.csparam vdd_level={vdd}
.include ../spice/transconductor_bias.sp
.include ../spice/bias.sp
.include ../spice/trim_dac.sp
.include ../spice/integrator.sp
.include ../spice/ripple_loop.sp
.include ac_fixture.inc
.include lag_run.inc
.end
